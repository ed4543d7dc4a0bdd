Wetgap tc -- VREF over -40 to 125 C after the DC trim search
* ==============================================================================
* tc.sp -- VREF over temperature, calibrated at the run's temperature
* ==============================================================================
* The search (benches/calib.ctl) runs at the run's temperature and supply; the
* code found then starts the part from rest at eight temperatures, 400 us each.
* `option temp` comes after `reset`, which restores the header's .temp.
* Tables: tc_run0..7.txt (each run's VREF), tc_sweep.txt (temperature, final
* VREF); benches/post.sh gives tc_ppm and vref_dev_mv.

.include benches/dut.inc
.options method=trap reltol=1e-5 klu

.include benches/calib.ctl

.control
setplot new
set sweep = $curplot
let temp_c = vector(8)
let vref_v = vector(8)
set run_index = 0
foreach run_temp -40 -20 0 27 50 75 100 125
  reset
  option temp = $run_temp
  tran 0.2u 400u 0 0.5u uic
  wrdata tc_run{$run_index}.txt v(vref)
  if time[length(time) - 1] lt 400u - 1n
    echo "Error: tc: the run at $run_temp C stopped before 400 us"
    quit 1
  end
  let {$sweep}.temp_c[$run_index] = $run_temp
  let {$sweep}.vref_v[$run_index] = v(vref)[length(time) - 1]
  let next_index = $run_index + 1
  set run_index = "$&next_index"
end
setplot $sweep
wrdata tc_sweep.txt temp_c vref_v
.endc
.end
