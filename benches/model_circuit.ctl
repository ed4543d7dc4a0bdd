* ==============================================================================
* model_circuit.ctl -- the calibrated whole circuit at three temperatures
* ==============================================================================
* After benches/calib.ctl's search at the corner, the code found starts the
* part from rest at -40, 27 and 125 C, 400 us each, as in the tc bench.
* Tables: model_circuit0..2.txt.

.control
set run_index = 0
foreach run_temp -40 27 125
  reset
  option temp = $run_temp
  tran 0.2u 400u 0 0.5u uic
  wrdata model_circuit{$run_index}.txt v(vref) v(vdd)
  if time[length(time) - 1] lt 400u - 1n
    echo "Error: model_circuit: the run at $run_temp C stopped before 400 us"
    quit 1
  end
  let next_index = $run_index + 1
  set run_index = "$&next_index"
end
echo "model_circuit: code $dc_code"
.endc
