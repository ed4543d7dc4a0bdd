Wetgap line -- VREF from 1.08 to 1.32 V after the DC trim search
* ==============================================================================
* line.sp -- VREF over the supply range after calibration
* ==============================================================================
* The search (benches/calib.ctl) runs at the run's supply; the code found then
* starts the part from rest at five supplies, 400 us each.
* Tables: line_run0..4.txt (each run's VREF), line_sweep.txt (supply, final
* VREF); benches/post.sh gives line_pct and vref_dev_mv.

.include benches/dut.inc
.options method=trap reltol=1e-5 klu

.include benches/calib.ctl

.control
setplot new
set sweep = $curplot
let vdd_v = vector(5)
let vref_v = vector(5)
set run_index = 0
foreach run_vdd 1.08 1.14 1.2 1.26 1.32
  alterparam vdd = $run_vdd
  reset
  tran 0.2u 400u 0 0.5u uic
  wrdata line_run{$run_index}.txt v(vref)
  if time[length(time) - 1] lt 400u - 1n
    echo "Error: line: the run at $run_vdd V stopped before 400 us"
    quit 1
  end
  let {$sweep}.vdd_v[$run_index] = $run_vdd
  let {$sweep}.vref_v[$run_index] = v(vref)[length(time) - 1]
  let next_index = $run_index + 1
  set run_index = "$&next_index"
end
setplot $sweep
wrdata line_sweep.txt vdd_v vref_v
.endc
.end
