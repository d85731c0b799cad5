COLSA input-referred noise of the closed loop
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=3.3
.param g50=0
.csparam nominal={20+30*g50}

* SUPPLY AND CODE 32
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vcode code 0 DC {vdd} PWL(0 0 10n {vdd})
Vg50 g50 0 DC {g50*vdd} PWL(0 0 10n {g50*vdd})

* COMMON MODE LOW AND HIGH
* The signal source sits in series with INP, so the output noise is referred to INP - INN.
Vcmlow cmlow 0 0.1
Vsiglow plow cmlow DC 0 AC 1
Xlow plow cmlow outlow mid g50 code 0 code 0 vdd fixture

Vcmhigh cmhigh 0 {vdd-0.1}
Vsighigh phigh cmhigh DC 0 AC 1
Xhigh phigh cmhigh outhigh mid g50 code 0 code 0 vdd fixture

* TEMPERATURE PROBE
* A resistor of its own, whose temperature the gate correction below reads.
Vtemp tprobe 0 1
Rtemp tprobe 0 1k

.control
* NOISE AT 10 KHZ
* KLU must not be selected here because it breaks .noise. sqrnoise keeps every contribution in
* V^2/Hz with its sign, and the summary point at 10 kHz keeps one vector for each device.
* Vectors that outlive an analysis are declared before the first one.
set sqrnoise
let fourkt = 0
let referred = ((nominal + 1)/nominal)^2
let correction = 0
let gates = 0

* ON TAP GATES
* The kit gives a fully-on nfet_g5v0d10v5 negative channel noise, and the NMOS of the conducting
* tap gate sits in series with each op amp input. Its contribution is replaced by the thermal
* noise of its share of the gate's channel conductance, 4kT gn / (gn + gp)^2 at the op amp's
* input, which reaches the pins (G + 1)/G times larger. A gate of less than 1 uS is off.
foreach case low high
  noise v(out$case) vsig$case lin 1 10k 10k 1
  let fourkt = 4*1.380649e-23*(@rtemp[temp] + 273.15)
  let correction = 0
  let gates = 0
  foreach side p n
    foreach tap 20 50
      let gn = @m.x{$case}.xdut.xnet.xg{$tap}{$side}n.msky130_fd_pr__nfet_g5v0d10v5[gds]
      let gp = @m.x{$case}.xdut.xnet.xg{$tap}{$side}p.msky130_fd_pr__pfet_g5v0d10v5[gds]
      if gn + gp > 1e-6
        let kit = "onoise.m.x{$case}.xdut.xnet.xg{$tap}{$side}n.msky130_fd_pr__nfet_g5v0d10v5"
        let correction = correction - kit*inoise_spectrum/onoise_spectrum + fourkt*gn/(gn + gp)^2*referred
        let gates = gates + 1
      end
    end
  end
  if gates <> 2
    echo Error: $&gates tap gates conduct in case $case, not one a side
  end
  let kit_nv = sqrt(inoise_spectrum)*1e9
  print kit_nv
  let en_nv = sqrt(inoise_spectrum + correction)*1e9
  print en_nv
end
.endc
.end
