// ============================================================================
// filter_model.sv  real-number model of the ringamp filter
// ============================================================================

`timescale 1ns / 1ps

// Icarus 13 takes real ports as plain `input real` and `output real`, both
// variables (`input var real` works as well).
module filter_model #(
    parameter string PARAMS = ""        // parameter file, else +params=FILE
) (
    input  real  vinp,
    input  real  vinn,
    output real  voutp,
    output real  voutn,
    input  logic clk,
    input  logic en,
    output logic ready,
    output logic sample
);

    localparam real BOLTZMANN  = 1.380649e-23;
    localparam real PI         = 3.14159265358979;
    localparam int  PASSES     = 6;
    localparam real CONVERGED  = 1e-9;
    localparam real OUTPUT_LAG = 0.001;

    logic run, reset;

    sequencer sequencer (.clk(clk), .en(en), .run(run), .reset(reset), .ready(ready));

    // ------------------------------------------------------------------------
    // Parameters, ideal unless a file is given
    // ------------------------------------------------------------------------

    real vdd           = 1.8;
    real temperature_k = 300.15;
    real unit_farad    = 1.25e-13;
    int  noise_seed    = 0;

    real cells_cin = 4,  cells_cfb = 4,  cells_ca = 45, cells_cm1 = 2;
    real cells_c12 = 4,  cells_cb  = 21, cells_cd = 4,  cells_cm2 = 2;
    real kick1     = 0,  kick2     = 0;
    real top1      = 0,  top2      = 0,  reference = 0;

    // Ringamp tables, stored end to end
    localparam int GAIN1 = 0, GAIN2 = 1, RISE1 = 2, FALL1 = 3, RISE2 = 4, FALL2 = 5, HOLD = 6;

    real table_out[$], table_value[$];
    int  table_first [7], table_size [7];

    real cin, cfb, ca, cm1, c12, cb, cd, cm2, ct1, ct2;
    real sigma1, sigma2, vcm;
    real top_charge1, top_charge2;

    // ------------------------------------------------------------------------
    // State, as deviations from vcm and from the trip point
    // ------------------------------------------------------------------------

    real q1p, q1n, q2p, q2n;
    real v1p, v1n, v2p, v2n;
    real x1p, x1n, x2p, x2n;
    real v2p_held, v2n_held;
    int  noise_state;

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    `include "comment.svh"

    string file;
    string names[$];
    real   values[$];
    bit    taken[$];

    function automatic int find(input string name);
        foreach (names[i])
            if (names[i] == name) return i;
        return -1;
    endfunction

    function automatic real param(input string name, input real fallback);
        int index = find(name);
        if (index < 0) return fallback;
        taken[index] = 1'b1;
        return values[index];
    endfunction

    task automatic read_lines();
        int    fd, fields, number;
        string line, name, rest;
        real   value;

        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "%s: cannot open the parameter file", file);
        number = 0;
        while ($fgets(line, fd)) begin
            number++;
            line = without_comment(line);
            fields = $sscanf(line, "%s %g %s", name, value, rest);
            if (fields <= 0) continue;
            if (fields != 2) $fatal(1, "%s:%0d: expected a name and a value", file, number);
            if (find(name) >= 0) $fatal(1, "%s:%0d: %s is given twice", file, number, name);
            names.push_back(name);
            values.push_back(value);
            taken.push_back(1'b0);
        end
        $fclose(fd);
    endtask

    function automatic int count(input string name);
        real value = param(name, 0);
        if (value < 0 || value != $floor(value)) $fatal(1, "%s: %s must be a whole number", file, name);
        return int'(value);
    endfunction

    function automatic real entry(input string name);
        if (find(name) < 0) $fatal(1, "%s: table entry %s is missing", file, name);
        return param(name, 0);
    endfunction

    task automatic read_table(input int id, input string prefix, input string column);
        int first = table_out.size();
        int size  = count({prefix, "_count"});

        for (int k = 0; k < size; k++) begin
            table_out.push_back(entry($sformatf("%s_out_%0d", prefix, k)));
            table_value.push_back(entry($sformatf("%s_%s%0d", prefix, column, k)));
            if (k > 0 && table_out[first + k] <= table_out[first + k - 1])
                $fatal(1, "%s: %s_out does not ascend", file, prefix);
        end
        table_first[id] = first;
        table_size[id]  = size;
    endtask

    task automatic read_params();
        read_lines();
        vdd           = param("vdd", vdd);
        temperature_k = param("temperature_k", temperature_k);
        unit_farad    = param("unit_farad", unit_farad);
        noise_seed    = count("noise_seed");
        cells_cin     = param("cells_cin", cells_cin);
        cells_cfb     = param("cells_cfb", cells_cfb);
        cells_ca      = param("cells_ca", cells_ca);
        cells_cm1     = param("cells_cm1", cells_cm1);
        cells_c12     = param("cells_c12", cells_c12);
        cells_cb      = param("cells_cb", cells_cb);
        cells_cd      = param("cells_cd", cells_cd);
        cells_cm2     = param("cells_cm2", cells_cm2);
        kick1         = param("kick1", kick1);
        kick2         = param("kick2", kick2);
        top1          = param("top1", top1);
        top2          = param("top2", top2);
        reference     = param("reference", reference);

        read_table(GAIN1, "gain1", "");
        read_table(GAIN2, "gain2", "");
        read_table(RISE1, "residual1", "rise_");
        read_table(FALL1, "residual1", "fall_");
        read_table(RISE2, "residual2", "rise_");
        read_table(FALL2, "residual2", "fall_");
        read_table(HOLD,  "hold", "error_");

        foreach (names[i])
            if (!taken[i]) $fatal(1, "%s: unknown parameter %s", file, names[i]);
    endtask

    initial begin
        file = PARAMS;
        if (file == "") void'($value$plusargs("params=%s", file));
        if (file != "") read_params();

        cin = cells_cin * unit_farad;
        cfb = cells_cfb * unit_farad;
        ca  = cells_ca  * unit_farad;
        cm1 = cells_cm1 * unit_farad;
        c12 = cells_c12 * unit_farad;
        cb  = cells_cb  * unit_farad;
        cd  = cells_cd  * unit_farad;
        cm2 = cells_cm2 * unit_farad;
        ct1 = ca + cin + cfb + cm1;
        ct2 = cb + c12 + cd + cm2;

        // The top plates sample vtop, not the summing node's settled level,
        // and the CMFB and Cd rest on the reference's vcm, so each
        // integrating phase brings this common-mode charge along.
        top_charge1 = -(cin + cfb + cm1) * top1 + cm1 * reference;
        top_charge2 = -(c12 + cd + cm2) * top2 + (cd + cm2) * reference;

        // 2kT/C a cycle on every switched capacitor
        sigma1 = $sqrt(2 * BOLTZMANN * temperature_k * (cin + cfb + cm1));
        sigma2 = $sqrt(2 * BOLTZMANN * temperature_k * (c12 + cd + cm2));

        vcm = vdd / 2;
        noise_state = noise_seed;
        clear();
    end

    // ------------------------------------------------------------------------
    // Ringamp tables
    // ------------------------------------------------------------------------

    // Linear, clamped at the table's ends, zero when the table is absent
    function automatic real lookup(input int id, input real v);
        int low  = table_first[id];
        int high = low + table_size[id] - 1;
        int middle;

        if (table_size[id] == 0) return 0;
        if (v <= table_out[low]) return table_value[low];
        if (v >= table_out[high]) return table_value[high];
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (table_out[middle] <= v) low = middle;
            else high = middle;
        end
        return table_value[low] + (table_value[high] - table_value[low])
               * (v - table_out[low]) / (table_out[high] - table_out[low]);
    endfunction

    // Infinite gain without a table
    function automatic real static_node(input int id, input real v);
        if (table_size[id] == 0) return 0;
        return -v / lookup(id, v);
    endfunction

    function automatic real x1(input real v, input real v_start);
        return static_node(GAIN1, v) + lookup(v > v_start ? RISE1 : FALL1, v);
    endfunction

    function automatic real x2(input real v, input real v_start);
        return static_node(GAIN2, v) + lookup(v > v_start ? RISE2 : FALL2, v);
    endfunction

    // ------------------------------------------------------------------------
    // Charge equations
    // ------------------------------------------------------------------------

    function automatic real distance(input real a, b);
        return a > b ? a - b : b - a;
    endfunction

    // Box-Muller on the seeded $random stream
    function automatic real noise(input real sigma);
        real u1, u2;
        if (noise_seed == 0) return 0;
        u1 = (real'($unsigned($random(noise_state))) + 0.5) / 4294967296.0;
        u2 = (real'($unsigned($random(noise_state))) + 0.5) / 4294967296.0;
        return sigma * $sqrt(-2 * $ln(u1)) * $cos(2 * PI * u2);
    endfunction

    // c_own Vp + c_mode Vcm = rhs_p, and the same for N
    task automatic split(input real c_own, c_mode, rhs_p, rhs_n, output real vp, vn);
        real differential = (rhs_p - rhs_n) / c_own;
        real common       = (rhs_p + rhs_n) / 2 / (c_own + c_mode);
        vp = common + differential / 2;
        vn = common - differential / 2;
    endtask

    task automatic integrate1();
        real vincm   = (vinp + vinn) / 2;
        real v2cm_s  = (v2p + v2n) / 2;
        real start_p = v1p + kick1 * (0 - v1p);
        real start_n = v1n + kick1 * (0 - v1n);
        real n1p     = noise(sigma1);
        real n1n     = noise(sigma1);
        real last_p, last_n;

        for (int pass = 0; pass < PASSES; pass++) begin
            last_p = v1p;
            last_n = v1n;
            x1p = x1(v1p, start_p);
            x1n = x1(v1n, start_n);
            split(ca, cm1,
                  ca * q1p + cin * (vinp - vincm) + cfb * (v2n - v2cm_s) + ct1 * x1p + top_charge1 + n1p,
                  ca * q1n + cin * (vinn - vincm) + cfb * (v2p - v2cm_s) + ct1 * x1n + top_charge1 + n1n,
                  v1p, v1n);
            if (distance(v1p, last_p) < CONVERGED && distance(v1n, last_n) < CONVERGED) break;
        end
        q1p = v1p - x1p;
        q1n = v1n - x1n;
    endtask

    // Cd rests between vtop and vcm in p2, so it brings no differential charge
    task automatic integrate2();
        real v1cm_s  = (v1p + v1n) / 2;
        real start_p = v2p_held + kick2 * (0 - v2p_held);
        real start_n = v2n_held + kick2 * (0 - v2n_held);
        real n2p     = noise(sigma2);
        real n2n     = noise(sigma2);
        real last_p, last_n;

        for (int pass = 0; pass < PASSES; pass++) begin
            last_p = v2p;
            last_n = v2n;
            x2p = x2(v2p, start_p);
            x2n = x2(v2n, start_n);
            split(cb + cd, cm2,
                  cb * q2p + c12 * (v1p - v1cm_s) + ct2 * x2p + top_charge2 + n2p,
                  cb * q2n + c12 * (v1n - v1cm_s) + ct2 * x2n + top_charge2 + n2n,
                  v2p, v2n);
            if (distance(v2p, last_p) < CONVERGED && distance(v2n, last_n) < CONVERGED) break;
        end
        q2p = v2p - x2p;
        q2n = v2n - x2n;
    endtask

    // Only CB on int2's summing node while it holds in p2
    task automatic hold2();
        real last_p, last_n;

        v2p_held = v2p;
        v2n_held = v2n;
        for (int pass = 0; pass < PASSES; pass++) begin
            last_p   = v2p_held;
            last_n   = v2n_held;
            v2p_held = q2p + static_node(GAIN2, v2p_held);
            v2n_held = q2n + static_node(GAIN2, v2n_held);
            if (distance(v2p_held, last_p) < CONVERGED && distance(v2n_held, last_n) < CONVERGED) break;
        end
    endtask

    // ------------------------------------------------------------------------
    // Phases
    // ------------------------------------------------------------------------

    function automatic bit running();
        return run === 1'b1 && reset === 1'b0;
    endfunction

    task automatic clear();
        q1p = 0;  q1n = 0;  q2p = 0;  q2n = 0;
        v1p = 0;  v1n = 0;  v2p = 0;  v2n = 0;
        x1p = 0;  x1n = 0;  x2p = 0;  x2n = 0;
        v2p_held = 0;
        v2n_held = 0;
        voutp  = vcm;
        voutn  = vcm;
        sample = 1'b0;
    endtask

    always @(run, reset)
        if (!running()) clear();

    // p2
    always @(posedge clk)
        if (running()) begin
            integrate1();
            hold2();
            sample <= 1'b1;
            voutp  <= vcm + v2p_held + lookup(HOLD, v2p_held);
            voutn  <= vcm + v2n_held + lookup(HOLD, v2n_held);
        end

    // p1. The output moves 1 ps after sample falls, so an ADC that reads on
    // sample's falling edge gets the held value, as sample leads p1 in the
    // circuit.
    always @(negedge clk) begin
        sample <= 1'b0;
        if (running()) begin
            integrate2();
            #(OUTPUT_LAG);
            if (running()) begin
                voutp = vcm + v2p;
                voutn = vcm + v2n;
            end
        end
    end

endmodule
