* ==============================================================================
* model_core.ctl -- the model's block runs of the analog top
* ==============================================================================
* The top from rest at three fixed trim codes, CAL low: code A to SPLIT_TIME,
* code M to MIDDLE_TIME, code B to END_TIME, at -40, 27 and 125 C; then code A
* alone at the other supply, at the corner's temperature. benches/model.sh puts
* in the codes' bit levels, the times, the other supply and the corner's
* temperature.
* Tables: model_core0..2.txt (one a temperature), model_line.txt.

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vdd) v(up) v(xw.x) v(xw.xt) v(xw.pg) v(xw.sg)
set run_index = 0
foreach run_temp -40 27 125
  alterparam code = CODE_A
  reset
  option temp = $run_temp
  stop when time > SPLIT_TIME
  tran 0.2u END_TIME 0 0.5u uic
  delete all
  if time[length(time) - 1] lt SPLIT_TIME
    echo "Error: model_core: the run at $run_temp C stopped before SPLIT_TIME"
    quit 1
  end
  ALTER_CODE_M
  stop when time > MIDDLE_TIME
  resume
  delete all
  if time[length(time) - 1] lt MIDDLE_TIME
    echo "Error: model_core: the run at $run_temp C stopped before MIDDLE_TIME"
    quit 1
  end
  ALTER_CODE_B
  resume
  wrdata model_core{$run_index}.txt v(vref) v(vdd) v(up) v(xw.x) v(xw.xt) v(xw.pg) v(xw.sg)
  if time[length(time) - 1] lt END_TIME - 1n
    echo "Error: model_core: the run at $run_temp C stopped before END_TIME"
    quit 1
  end
  let next_index = $run_index + 1
  set run_index = "$&next_index"
end

* ---- line: code A at the other supply
alterparam vdd = LINE_VDD
alterparam code = CODE_A
reset
option temp = CORNER_TEMP
tran 0.2u SPLIT_TIME 0 0.5u uic
wrdata model_line.txt v(vref) v(vdd) v(up) v(xw.x) v(xw.xt) v(xw.pg) v(xw.sg)
if time[length(time) - 1] lt SPLIT_TIME - 1n
  echo "Error: model_core: the supply run stopped before SPLIT_TIME"
  quit 1
end
.endc
