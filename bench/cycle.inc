* LATE SWING AND REVERSAL
* Run in the plot of a transient. For each net of $cycle_nets inside each instance of
* $cycle_cases it takes the last window seconds of the run, and measures the peak-to-peak and
* the reversal, the smaller of the net's total rise and total fall there. A net that settles
* moves one way and reverses by nothing, while a ring or a limit cycle travels both ways, twice
* its peak-to-peak in each period. late_pp_mv and cycle_mv are the largest of each, in mV.
let late_pp_mv = -1
let cycle_mv = -1
let runend = time[length(time)-1]
let windowstart = runend - window
if windowstart <= 0
  echo The run is shorter than the window of the late swing
else
  let last = length(time) - 1
  let stepstart = time[0,last-1]
  let inwindow = stepstart ge windowstart
  foreach case $cycle_cases
    foreach net $cycle_nets
      let swing = -1
      meas tran swing pp v({$case}.{$net}) from=$&windowstart to=$&runend
      let steps = v({$case}.{$net})[1,last] - v({$case}.{$net})[0,last-1]
      let rises = inwindow*(abs(steps) + steps)/2
      let falls = inwindow*(abs(steps) - steps)/2
      let rise_mv = 1e3*mean(rises)*length(rises)
      let fall_mv = 1e3*mean(falls)*length(falls)
      let pp_mv = 1e3*swing
      let reversal_mv = rise_mv
      if fall_mv < rise_mv
        let reversal_mv = fall_mv
      end
      echo Last window of $net in $case, peak-to-peak and reversal in mV: $&pp_mv $&reversal_mv
      if pp_mv > late_pp_mv
        let late_pp_mv = pp_mv
      end
      if reversal_mv > cycle_mv
        let cycle_mv = reversal_mv
      end
    end
  end
end
