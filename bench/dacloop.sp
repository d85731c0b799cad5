COLSA loop gain of the DAC mirror input loops at shares of the tail, and their shut-off
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.include replica.sp
.param vdd=3.3
.param g50=0

* TURN-OFF SHARES
* The P loop turns off where XDPC's two fifths of the handover current beat XDPB1, 3/8 of a copy
* of the tail at the tail's own Vsd, 6.25 % of the tail by ratio. The N loop turns off once NQ
* rises, where XDNQ's 16/65 of the handover current falls below XDNR's eighth of a VBP unit,
* 3.2 % of the tail by ratio (3.5 to 5.8 % over the three corners on the schematic).
.param p_off_share=0.0625
.param n_off_share=0.032
.csparam p_off={p_off_share}
.csparam n_off={n_off_share}

* SUPPLY AND CODE 32
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vhigh high 0 {vdd}
Vg50 g50 0 {g50*vdd}
* The common mode ramps from VSS to VDD in 1 ms for the handover current, and is set by alter
* for each operating point.
Vcm cm 0 DC 0 PWL(0 0 10u 0 1.01m {vdd} 1.03m {vdd})
Xmacro cm cm out mid g50 high 0 high 0 vdd fixture

* CURRENT INJECTIONS
* Each loop closes through two nets of the core, the drain of the mirror input (DP, DN) and the
* mirror gate (GDP, GDN). A current injected into each net in turn gives the impedance matrix
* of the two, and T = -z12 z21 / (z11 z22) is the return ratio of the follower from drain to
* gate and the mirror from gate to drain. Nothing is broken, so every operating point stays.
Ipd 0 xmacro.xdut.xop.xcore.dp DC 0 AC 0
Ipg 0 xmacro.xdut.xop.xcore.gdp DC 0 AC 0
Ind 0 xmacro.xdut.xop.xcore.dn DC 0 AC 0
Ing 0 xmacro.xdut.xop.xcore.gdn DC 0 AC 0

* HANDOVER CURRENT AND DAC UNITS
Xhandover xmacro.xdut.xop.xcore.nti handover_meter
Xpunit xmacro.xdut.xop.xcore.gdp xmacro.xdut.xop.xcore.fbo punit_meter
Xnunit xmacro.xdut.xop.xcore.gdn xmacro.xdut.xop.xcore.fto vdd nunit_meter

.option klu

.control
save v(cm) v(xmacro.xdut.xop.xcore.dp) v(xmacro.xdut.xop.xcore.gdp) v(xmacro.xdut.xop.xcore.dn) v(xmacro.xdut.xop.xcore.gdn) v.xhandover.vsense#branch v.xpunit.vsense#branch v.xnunit.vsense#branch
let supply = @vdd[dc]

* RESULTS
* Each analysis opens a plot of its own, so every result is declared here, in the constant
* plot, before the first run.
let p_pm_deg = 180
let n_pm_deg = 180
let tail = 0
let share_cm = -1
foreach case ptrim prail p30 p2off phalf ntrim nrail n30 n2off nhalf
  let cm_{$case} = -1
  let pshare_{$case} = -1
  let nshare_{$case} = -1
  let pm_{$case} = -180
  let unity_{$case} = -1
  let gdp_{$case} = -1
  let gdn_{$case} = -1
  let punit_{$case} = -1
  let nunit_{$case} = -1
  let ppair_{$case} = 1
end
foreach case ntrim nrail n30 n2off nhalf
  let ppair_{$case} = 0
end

* COMMON MODES
* Each pair's trim point and rail, and the common modes that give each loop's pair 30 %, twice
* and half its turn-off share, found on a sweep of the common mode. The tail is the handover
* current at VDD, where the P pair is off.
let cm_ptrim = 0.2
let cm_prail = 0
let cm_ntrim = supply - 0.2
let cm_nrail = supply
let want_p30 = 0.3
let want_p2off = 2*p_off
let want_phalf = p_off/2
let want_n30 = 0.3
let want_n2off = 2*n_off
let want_nhalf = n_off/2

* SWEEP
* A DC sweep of the extracted core needs gmin stepping at nearly every point, so the common mode
* ramps in a transient that follows it from point to point instead.
tran 1u 1.03m 0 1u
let handover = i(v.xhandover.vsense)
let commonmode = v(cm)
set share_analysis = tran
foreach case p30 p2off phalf n30 n2off nhalf
  let ppair = ppair_{$case}
  let target = want_{$case}
  .include share.inc
  let cm_{$case} = share_cm
end

* OPERATING POINT OF EACH CASE
* The share is read again at the operating point, and a case whose share lies more than 10 %
* from the one wanted is not measured.
foreach case ptrim prail p30 p2off phalf ntrim nrail n30 n2off nhalf
  let level = cm_{$case}
  if level >= 0
    alter vcm dc = $&level
    op
    if tail > 0
      let nshare_{$case} = i(v.xhandover.vsense)/tail
      let pshare_{$case} = 1 - nshare_{$case}
    end
    let gdp_{$case} = v(xmacro.xdut.xop.xcore.gdp)
    let gdn_{$case} = v(xmacro.xdut.xop.xcore.gdn)
    let punit_{$case} = i(v.xpunit.vsense)
    let nunit_{$case} = i(v.xnunit.vsense)
  end
end
foreach case p30 p2off phalf n30 n2off nhalf
  let level = cm_{$case}
  let ppair = ppair_{$case}
  let miss = abs(pshare_{$case}/want_{$case} - 1)
  if ppair = 0
    let miss = abs(nshare_{$case}/want_{$case} - 1)
  end
  if level >= 0 and miss > 0.1
    echo Case $case: the share at the operating point lies more than 10 % from the one wanted
    let cm_{$case} = -1
  end
end

* LOOP GAIN
* The drain (DP, DN) and the gate (GDP, GDN) of each loop take their injections in turn.
foreach side p n
  foreach point trim rail 30 2off
    set case = {$side}{$point}
    let level = cm_{$case}
    if level >= 0
      alter vcm dc = $&level
      alter i{$side}d acmag = 1
      ac dec 20 1 100meg
      set drainrun = $curplot
      alter i{$side}d acmag = 0
      alter i{$side}g acmag = 1
      ac dec 20 1 100meg
      alter i{$side}g acmag = 0
      let z11 = {$drainrun}.v(xmacro.xdut.xop.xcore.d{$side})
      let z21 = {$drainrun}.v(xmacro.xdut.xop.xcore.gd{$side})
      let z12 = v(xmacro.xdut.xop.xcore.d{$side})
      let z22 = v(xmacro.xdut.xop.xcore.gd{$side})
      .include margin.inc
      let pm_{$case} = margin_deg
      let unity_{$case} = unity_hz
    else
      echo Case $case: no common mode found, margin set to -180 deg
    end
    let {$side}_case_cm = cm_{$case}
    let {$side}_case_share = {$side}share_{$case}
    let {$side}_case_pm_deg = pm_{$case}
    let {$side}_case_unity_hz = unity_{$case}
    echo Case $case
    print {$side}_case_cm {$side}_case_share {$side}_case_pm_deg {$side}_case_unity_hz
    let case_pm = pm_{$case}
    let worst_pm = {$side}_pm_deg
    if case_pm < worst_pm
      let {$side}_pm_deg = case_pm
    end
  end
end
print p_pm_deg n_pm_deg

* SHUT-OFF
* Below its turn-off share each loop must leave its DAC off. A P unit on GDP, or an N unit on
* GDN, then conducts a small part of its current at the pair's trim point. Each loop is judged at
* half its turn-off share and at the other pair's rail, and a case without an operating point
* gives 100 %.
let p_shutoff_pct = 0
foreach case phalf nrail
  let p_case_cm = cm_{$case}
  let p_case_share = pshare_{$case}
  let p_case_gdp_v = gdp_{$case}
  let p_case_unit_pct = 100
  if p_case_cm >= 0 and punit_ptrim > 0
    let p_case_unit_pct = 100*punit_{$case}/punit_ptrim
  end
  echo Case $case
  print p_case_cm p_case_share p_case_gdp_v p_case_unit_pct
  if abs(p_case_unit_pct) > p_shutoff_pct
    let p_shutoff_pct = abs(p_case_unit_pct)
  end
end
let n_shutoff_pct = 0
foreach case nhalf prail
  let n_case_cm = cm_{$case}
  let n_case_share = nshare_{$case}
  let n_case_gdn_below_vdd_v = supply - gdn_{$case}
  let n_case_unit_pct = 100
  if n_case_cm >= 0 and nunit_ntrim > 0
    let n_case_unit_pct = 100*nunit_{$case}/nunit_ntrim
  end
  echo Case $case
  print n_case_cm n_case_share n_case_gdn_below_vdd_v n_case_unit_pct
  if abs(n_case_unit_pct) > n_shutoff_pct
    let n_shutoff_pct = abs(n_case_unit_pct)
  end
end
print p_shutoff_pct n_shutoff_pct
.endc
.end
