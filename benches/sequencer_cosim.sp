sequencer co-simulation through kit output buffers
* ============================================================================
* sequencer_cosim.sp  start-up sequence of the co-simulated sequencer
* ============================================================================

.include spice/sequencer.spice

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

vsupply supply 0     {vdd}
rsupply supply vdd   1
vclock  clock_source 0 PULSE(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
rclock  clock_source clk 50
ven     en_source 0  PWL(0 0  335n 0  335.5n {vdd}  12015n {vdd}  12015.5n 0)
ren     en_source en 50

xseq clk en run reset resetb ready vdd 0 sequencer

* ----------------------------------------------------------------------------
* Estimated wire and gate loads
* ----------------------------------------------------------------------------

cclk    clk    0 20f
cen     en     0 20f
crun    run    0 50f
creset  reset  0 200f
cresetb resetb 0 200f
cready  ready  0 50f

.control
set num_threads=1
save clk en run reset resetb ready xseq.run_a xseq.reset_a xseq.ready_a supply
tran 0.1n 12.1u

* --------------------------------------------------------------------------
* Levels
* --------------------------------------------------------------------------

let level  = supply[0]
let half   = level/2
let low    = 0.1*level
let high   = 0.9*level
let period = 100n

* --------------------------------------------------------------------------
* Edges
* --------------------------------------------------------------------------

* Each time starts negative so that a failed measure is seen, not reused.
let t_en       = -1
let t_run      = -1
let t_run_low  = -1
let t_run_high = -1
let t_reset    = -1
let t_resetb   = -1
let t_ready    = -1
meas tran t_en       when v(en)=$&half     rise=1
meas tran t_run      when v(run)=$&half    rise=1
meas tran t_run_low  when v(run)=$&low     rise=1
meas tran t_run_high when v(run)=$&high    rise=1
meas tran t_reset    when v(reset)=$&half  fall=1 from=100n
meas tran t_resetb   when v(resetb)=$&half rise=1 from=100n
meas tran t_ready    when v(ready)=$&half  rise=1

let stuck = 0
if t_en lt 0
  let stuck = stuck + 1
end
if t_run lt 0 or t_run_low lt 0 or t_run_high lt 0
  let stuck = stuck + 1
end
if t_reset lt 0
  let stuck = stuck + 1
end
if t_resetb lt 0
  let stuck = stuck + 1
end
if t_ready lt 0
  let stuck = stuck + 1
end

* --------------------------------------------------------------------------
* Levels at fixed instants
* --------------------------------------------------------------------------

* Icarus starts with unknown flops that only the first falling clock edge
* clears, because en is already low when it starts. d_cosim shows them low
* until then, so every check begins after that edge.
let clock_low_run   = level
let clock_high_run  = level
let run_start       = 0
let reset_start     = 0
let resetb_start    = 0
let ready_start     = 0
let run_end         = 0
let reset_end       = 0
let resetb_end      = 0
let ready_end       = 0
let run_cleared     = 0
let reset_cleared   = 0
let resetb_cleared  = 0
let ready_cleared   = 0
if t_run_high gt 0
  meas tran clock_low_run  find v(clk) at=$&t_run_low
  meas tran clock_high_run find v(clk) at=$&t_run_high
end
meas tran run_start      find v(run)    at=135n
meas tran reset_start    find v(reset)  at=135n
meas tran resetb_start   find v(resetb) at=135n
meas tran ready_start    find v(ready)  at=135n
meas tran run_end        find v(run)    at=12000n
meas tran reset_end      find v(reset)  at=12000n
meas tran resetb_end     find v(resetb) at=12000n
meas tran ready_end      find v(ready)  at=12000n
meas tran run_cleared    find v(run)    at=12025n
meas tran reset_cleared  find v(reset)  at=12025n
meas tran resetb_cleared find v(resetb) at=12025n
meas tran ready_cleared  find v(ready)  at=12025n

if run_start gt low or run_end lt high or run_cleared gt low
  let stuck = stuck + 1
end
if reset_start lt high or reset_end gt low or reset_cleared lt high
  let stuck = stuck + 1
end
if resetb_start gt low or resetb_end lt high or resetb_cleared gt low
  let stuck = stuck + 1
end
if ready_start gt low or ready_end lt high or ready_cleared gt low
  let stuck = stuck + 1
end

* --------------------------------------------------------------------------
* Unknown levels and extra edges
* --------------------------------------------------------------------------

* Quiet windows lie in the high half of each clock cycle, away from every
* output edge, and an unknown output there sits at the bridge's mid-rail.
let phase       = time - period*floor(time/period)
let quiet       = (phase gt 20n) and (phase lt 50n) and (time gt 70n)
let points      = length(time)
let unknown     = 0
let extra_edges = 0
foreach node run reset ready
  let inner = v(xseq.{$node}_a)
  let middle = abs(inner - half) lt 0.25*level
  if mean(quiet and middle) gt 0
    let unknown = unknown + 1
  end
end

* Each output moves exactly twice after the first clock edge: once in the
* sequence and once when en falls.
let settled = time gt 70n
foreach node run reset resetb ready
  let above = v({$node}) gt half
  let steps = abs(above[1,points-1] - above[0,points-2])*settled[1,points-1]
  let edges = mean(steps)*(points - 1)
  if abs(edges - 2) gt 0.5
    let extra_edges = extra_edges + 1
  end
end

* --------------------------------------------------------------------------
* Figures
* --------------------------------------------------------------------------

let run_delay_cycles = (t_run - t_en)/period
let reset_cycles     = (t_reset - t_run)/period
let ready_cycles     = (t_ready - t_en)/period
let run_edge_ok      = (clock_low_run lt low) and (clock_high_run lt low)
let unknown_outputs  = unknown
let stuck_outputs    = stuck + extra_edges
print run_delay_cycles reset_cycles ready_cycles run_edge_ok
print unknown_outputs stuck_outputs
.endc

.end
