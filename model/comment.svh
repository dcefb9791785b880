// ============================================================================
// comment.svh  comment stripping for the model's text files
// ============================================================================

function automatic string without_comment(input string line);
    for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") return line.substr(0, i - 1);
    return line;
endfunction
