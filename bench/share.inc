* COMMON MODE FOR A SHARE OF THE TAIL
* Run in the plot of a sweep of the common mode ($share_analysis, dc or tran) whose last point
* lies where the switch takes the whole tail. It reads the vectors commonmode and handover (the
* handover current) at each point, ppair (1 for the P pair's share, 0 for the N pair's) and
* target (the share wanted), and sets share_cm to the common mode of the first crossing, or to
* -1 where the share is not reached. The share is interpolated on its logarithm, because the
* fading pair's current is exponential in the common mode over its last decades.
let tail = handover[length(handover)-1]
let share_cm = -1
if tail <= 0
  echo No handover current where the switch takes the whole tail
else
  let share = ppair*(1 - handover/tail) + (1 - ppair)*handover/tail
  let logshare = ln((share + abs(share))/2 + 1e-12)
  if target <= 0 or target >= 1 or vecmin(share) >= target or vecmax(share) <= target
    echo No common mode of the sweep gives a share of $&target
  else
    let logtarget = ln(target)
    let crossing = -1
    meas $share_analysis crossing find commonmode when logshare=$&logtarget cross=1
    let share_cm = crossing
  end
end
