COLSA trim DAC span at each pair's trim point, in its own region and at its rail
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=3.3
.param g50=0

* SUPPLY AND G50
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vg50 g50 0 {g50*vdd}

* CODE PINS AND COMMON MODE
* One macro is set to each case in turn by alter on these sources, so the deck holds one copy
* of the extracted core instead of twelve.
Vtphigh tphigh 0 {vdd}
Vtplow tplow 0 0
Vtnhigh tnhigh 0 0
Vtnlow tnlow 0 0
Vcm cm 0 {vdd-0.2}
Xdut cm cm out mid g50 tphigh tplow tnhigh tnlow vdd fixture

.option klu

.control
save v(out)
let supply = @vdd[dc]

* COMMON MODES
* The N pair is trimmed 0.2 V below VDD and the P pair 0.2 V above VSS. The N-DAC tail
* device has least headroom at VDD, the P-DAC tail device at VSS. The mid-range points lie
* 0.8 V inside the rails, because at 2.7 V mid-supply falls in the handover, where each
* correction fades with its pair by design.
let ntrim = supply - 0.2
let nmid = supply - 0.8
let nrail = supply
let ptrim = 0.2
let pmid = 0.8
let prail = 0

* Each DAC is also read in the other pair's region, at that pair's trim point and rail, where
* its correction must have faded with its own pair.
let nfartrim = ptrim
let nfarrail = prail
let pfartrim = ntrim
let pfarrail = nrail

* RESULTS
* Each op opens a plot of its own, and a vector made there is lost once the next op runs. The
* outputs are therefore declared here, in the constant plot, before the first op.
foreach name ntrim nmid nrail nfartrim nfarrail ptrim pmid prail pfartrim pfarrail
  let {$name}0 = 0
  let {$name}63 = 0
end

* N-DAC AT CODES 0 AND 63, P CODE 32
alter vtphigh dc = $&supply
alter vtplow dc = 0
foreach point trim mid rail fartrim farrail
  let level = n$point
  alter vcm dc = $&level
  alter vtnhigh dc = 0
  alter vtnlow dc = 0
  op
  let n{$point}0 = v(out)
  alter vtnhigh dc = $&supply
  alter vtnlow dc = $&supply
  op
  let n{$point}63 = v(out)
end

* P-DAC AT CODES 0 AND 63, N CODE 32
alter vtnhigh dc = $&supply
alter vtnlow dc = 0
foreach point trim mid rail fartrim farrail
  let level = p$point
  alter vcm dc = $&level
  alter vtphigh dc = 0
  alter vtplow dc = 0
  op
  let p{$point}0 = v(out)
  alter vtphigh dc = $&supply
  alter vtplow dc = $&supply
  op
  let p{$point}63 = v(out)
end

* SPAN FROM CODE 0 TO CODE 63, INPUT-REFERRED
let n_span_trim_mv = 1e3*(ntrim0 - ntrim63)/20
let n_span_mid_mv = 1e3*(nmid0 - nmid63)/20
let n_span_rail_mv = 1e3*(nrail0 - nrail63)/20
let p_span_trim_mv = 1e3*(ptrim0 - ptrim63)/20
let p_span_mid_mv = 1e3*(pmid0 - pmid63)/20
let p_span_rail_mv = 1e3*(prail0 - prail63)/20
let n_span_fartrim_mv = 1e3*(nfartrim0 - nfartrim63)/20
let n_span_farrail_mv = 1e3*(nfarrail0 - nfarrail63)/20
let p_span_fartrim_mv = 1e3*(pfartrim0 - pfartrim63)/20
let p_span_farrail_mv = 1e3*(pfarrail0 - pfarrail63)/20
print n_span_trim_mv n_span_mid_mv n_span_rail_mv p_span_trim_mv p_span_mid_mv p_span_rail_mv
print n_span_fartrim_mv n_span_farrail_mv p_span_fartrim_mv p_span_farrail_mv

* CHANGE OF THE SPAN AWAY FROM THE TRIM POINT
let n_fade_pct = 100*abs(n_span_mid_mv/n_span_trim_mv - 1)
print n_fade_pct
let n_fade_pct = 100*abs(n_span_rail_mv/n_span_trim_mv - 1)
print n_fade_pct
let p_fade_pct = 100*abs(p_span_mid_mv/p_span_trim_mv - 1)
print p_fade_pct
let p_fade_pct = 100*abs(p_span_rail_mv/p_span_trim_mv - 1)
print p_fade_pct

.include leak.inc
print n_leak_pct p_leak_pct leak_pct
.endc
.end
