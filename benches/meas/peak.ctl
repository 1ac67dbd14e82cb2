*ng_script
.control
* peak_v: largest value of vector sig from peak_from to peak_to
* meas keeps an old value when it fails and reads a window past the end of the run
* as 0 V, so the old value is removed and the window is checked first
let peak_v = 0
unlet peak_v
let peak_end = time[length(time) - 1]
if (peak_from >= 0) & (peak_to > peak_from) & (peak_to <= peak_end)
  meas tran peak_v max sig from=$&peak_from to=$&peak_to
else
  echo "error: peak window $&peak_from to $&peak_to is not inside the run"
end
.endc
