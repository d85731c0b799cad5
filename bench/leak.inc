* SPAN LEFT IN THE OTHER PAIR'S REGION
* Reads each DAC's span at its trim point and at the other pair's trim point and rail, and sets
* n_leak_pct, p_leak_pct and the worse of the two, leak_pct, each the larger far span against the
* span at the trim point.
let n_leak_pct = 100*abs(n_span_fartrim_mv/n_span_trim_mv)
if abs(n_span_farrail_mv) > abs(n_span_fartrim_mv)
  let n_leak_pct = 100*abs(n_span_farrail_mv/n_span_trim_mv)
end
let p_leak_pct = 100*abs(p_span_fartrim_mv/p_span_trim_mv)
if abs(p_span_farrail_mv) > abs(p_span_fartrim_mv)
  let p_leak_pct = 100*abs(p_span_farrail_mv/p_span_trim_mv)
end
let leak_pct = n_leak_pct
if p_leak_pct > leak_pct
  let leak_pct = p_leak_pct
end
