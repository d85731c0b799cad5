* LATE PEAK-TO-PEAK
* Run in the plot of a transient. For each net of $cycle_nets inside each instance of
* $cycle_cases it measures the peak-to-peak over the last window seconds of the run, prints it
* in mV, and sets cycle_mv to the largest.
let cycle_mv = -1
let runend = time[length(time)-1]
let windowstart = runend - window
if windowstart <= 0
  echo The run is shorter than the window of the peak-to-peak
else
  foreach case $cycle_cases
    foreach net $cycle_nets
      let swing = -1
      meas tran swing pp v({$case}.{$net}) from=$&windowstart to=$&runend
      let swing_mv = 1e3*swing
      echo Late peak-to-peak in mV of $net in $case: $&swing_mv
      if swing_mv > cycle_mv
        let cycle_mv = swing_mv
      end
    end
  end
end
