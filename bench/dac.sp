COLSA trim DAC span at each pair's trim point, in its own region and at its rail
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=3.3
.param g50=0

* SUPPLY AND CODE LEVELS
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vhigh high 0 {vdd}
Vg50 g50 0 {g50*vdd}

* COMMON MODES
* The N pair is trimmed 0.2 V below VDD and the P pair 0.2 V above VSS. The N-DAC tail
* device has least headroom at VDD, the P-DAC tail device at VSS. The mid-range points lie
* 0.8 V inside the rails, because at 2.7 V mid-supply falls in the handover, where each
* correction fades with its pair by design.
Vntrim ntrim 0 {vdd-0.2}
Vnmid nmid 0 {vdd-0.8}
Vnrail nrail 0 {vdd}
Vptrim ptrim 0 0.2
Vpmid pmid 0 0.8
Vprail prail 0 0

* N-DAC AT CODES 0 AND 63, P CODE 32
Xntrim0 ntrim ntrim ntrim0 mid g50 high 0 0 0 vdd fixture
Xntrim63 ntrim ntrim ntrim63 mid g50 high 0 high high vdd fixture
Xnmid0 nmid nmid nmid0 mid g50 high 0 0 0 vdd fixture
Xnmid63 nmid nmid nmid63 mid g50 high 0 high high vdd fixture
Xnrail0 nrail nrail nrail0 mid g50 high 0 0 0 vdd fixture
Xnrail63 nrail nrail nrail63 mid g50 high 0 high high vdd fixture

* P-DAC AT CODES 0 AND 63, N CODE 32
Xptrim0 ptrim ptrim ptrim0 mid g50 0 0 high 0 vdd fixture
Xptrim63 ptrim ptrim ptrim63 mid g50 high high high 0 vdd fixture
Xpmid0 pmid pmid pmid0 mid g50 0 0 high 0 vdd fixture
Xpmid63 pmid pmid pmid63 mid g50 high high high 0 vdd fixture
Xprail0 prail prail prail0 mid g50 0 0 high 0 vdd fixture
Xprail63 prail prail prail63 mid g50 high high high 0 vdd fixture

.control
op

* SPAN FROM CODE 0 TO CODE 63, INPUT-REFERRED
let n_span_trim_mv = 1e3*(v(ntrim0) - v(ntrim63))/20
let n_span_mid_mv = 1e3*(v(nmid0) - v(nmid63))/20
let n_span_rail_mv = 1e3*(v(nrail0) - v(nrail63))/20
let p_span_trim_mv = 1e3*(v(ptrim0) - v(ptrim63))/20
let p_span_mid_mv = 1e3*(v(pmid0) - v(pmid63))/20
let p_span_rail_mv = 1e3*(v(prail0) - v(prail63))/20
print n_span_trim_mv n_span_mid_mv n_span_rail_mv p_span_trim_mv p_span_mid_mv p_span_rail_mv

* CHANGE OF THE SPAN AWAY FROM THE TRIM POINT
let n_fade_pct = 100*abs(n_span_mid_mv/n_span_trim_mv - 1)
print n_fade_pct
let n_fade_pct = 100*abs(n_span_rail_mv/n_span_trim_mv - 1)
print n_fade_pct
let p_fade_pct = 100*abs(p_span_mid_mv/p_span_trim_mv - 1)
print p_fade_pct
let p_fade_pct = 100*abs(p_span_rail_mv/p_span_trim_mv - 1)
print p_fade_pct
.endc
.end
