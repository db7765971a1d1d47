MAYTAP first integrator loop gain, extracted layout
.include ../build/design/maytap_params.spice
.include static_pins.spice

* The load stays schematic, so the deck loads it itself: bias, integrator 2 and the quantizer.
.include ../spice/maytap_int2.spice
.include ../build/netlist/maytap_ota.sub.spice
.include ../build/netlist/maytap_capnet2.sub.spice
.include ../build/netlist/maytap_bias.sub.spice
.include ../build/netlist/maytap_comp.sub.spice
.include ../build/design/maytap_units.spice

.param sel=0
.param code=16

* switch state of integrator 1 (1 to 4) and the injection, stepped by the control section
.param state=1
.param dm_voltage=0 dm_current=0 tie_voltage=0 tie_current=0

* Integrator 1 integrates in phase 2. Reset is taken in the holding phase, and ringdown in the
* integrating phase with the input and DAC switches idle.
.param phase={state == 1 || state == 4 ? 2 : 1}
.param on1={phase == 1} on2={phase == 2} reset={state == 3} idle={state == 4}
.param input_on={on1 * (1 - idle)} dac1_on={on2 * (1 - idle)} dac2_on={on1 * (1 - idle)}

* supply the references, input and bias
vdd vdd 0 {vdd}
vrefp refp_source 0 1.35
vrefn refn_source 0 0.45
rrefp refp_source refp 20
rrefn refn_source refn 20
vinput input_source 0 0.9
rinp input_source inp 1k
rinn input_source inn 1k
xbias vdd 0 refp refn vcm vcmi ib1 ib2 maytap_bias

* freeze the switches, each pin through 50 Ohm
vphase1 phase1 0 {vdd * on1}
vphase1b phase1b 0 {vdd * (1 - on1)}
vphase2 phase2 0 {vdd * on2}
vphase2b phase2b 0 {vdd * (1 - on2)}
vinput_on input_on 0 {vdd * input_on}
vinput_off input_off 0 {vdd * (1 - input_on)}
vdac1_on dac1_on 0 {vdd * dac1_on}
vdac1_off dac1_off 0 {vdd * (1 - dac1_on)}
vdac2_on dac2_on 0 {vdd * dac2_on}
vdac2_off dac2_off 0 {vdd * (1 - dac2_on)}
vreset reset_level 0 {vdd * reset}
vhigh high 0 {vdd}
vlow low 0 0
rp1 phase1 p1 50
rp1d phase1 p1d 50
rp1b phase1b p1b 50
rp1db phase1b p1db 50
rp2 phase2 p2 50
rp2d phase2 p2d 50
rp2b phase2b p2b 50
rp2db phase2b p2db 50
ra1s input_on a1s 50
ra1zb input_on a1zb 50
ra1sb input_off a1sb 50
ra1z input_off a1z 50
rd1h dac1_on d1h 50
rd1zb dac1_on d1zb 50
rd1hb dac1_off d1hb 50
rd1z dac1_off d1z 50
rd1l low d1l 50
rd1lb high d1lb 50
rd2h dac2_on d2h 50
rd2zb dac2_on d2zb 50
rd2hb dac2_off d2hb 50
rd2z dac2_off d2z 50
rd2l low d2l 50
rd2lb high d2lb 50
rdk low dk 50
rdkb high dkb 50
rdkz high dkz 50
rdkzb low dkzb 50
rrst reset_level rst 50
rcclk low cclk 50

* extracted integrator 1; its amplifier outputs o1p and o1n are ports of their own
xint1 vdd 0 vcm vcmi refp refn ib1 inp inn x2p x2n x1p x1n o1p o1n
+ p1 p1b p2 p2b p1d p1db p2d p2db a1s a1sb a1z a1zb d1h d1hb d1l d1lb d1z d1zb dk dkb dkz dkzb rst
+ en_a1_0 en_a1_1 en_a1_2 en_a1_3 en_b1_0 en_b1_1 en_b1_2 en_b1_3 en_cb_0 en_cb_1 en_cb_2 en_cb_3
+ trim_q_0 trim_q_1 trim_q_2 trim_q_3 trim_q_4 maytap_int1

* schematic integrator 2 as the load, with the quantizer held in reset
xint2 vdd 0 vcm vcmi refp refn ib2 x1p x1n x2p x2n
+ p1 p1b p2 p2b p1d p1db p2d p2db d2h d2hb d2l d2lb d2z d2zb rst
+ en_cg_0 en_cg_1 en_cg_2 en_cg_3 en_b2_0 en_b2_1 en_b2_2 en_b2_3 maytap_int2
xcomp vdd 0 cclk x2p x2n q qb valid maytap_comp

* The differential loop is broken between the amplifier outputs and the network outputs, and the
* common-mode loop across the metal tie between cmfb and ctrl. There a 1 A current pair stands for a
* series source of the tie resistance, which rtie_copy gives.
vbreakp x1p o1p dc 0 ac {dm_voltage}
vbreakn x1n o1n dc 0 ac {dm_voltage} 180
ibreakp 0 o1p dc 0 ac {dm_current}
ibreakn 0 o1n dc 0 ac {dm_current} 180
itiectrl 0 xint1.xota.ctrl dc 0 ac {tie_voltage}
itiecmfb xint1.xota.cmfb 0 dc 0 ac {tie_voltage}
itie 0 xint1.xota.cmfb dc 0 ac {tie_current}
rtie_copy tie_copy 0 sky130_fd_pr__res_generic_m1 W=1 L=1 m=1
itie_copy 0 tie_copy dc 0 ac 1

* A frozen switch state leaves the virtual grounds and cmfb on capacitors alone. Hold the virtual
* grounds at vcmi, and cmfb where the sense capacitors of the switched CMFB settle (outputs minus cmfb
* equal to vcm minus vcmb). The 1 TH inductors are open from a few hertz up, so the loops see none of it.
lvg1p xint1.vgp vcmi 1e12
lvg1n xint1.vgn vcmi 1e12
bcm1 cm1 0 v = (v(o1p) + v(o1n)) / 2 - v(vcm) + v(xint1.xota.vcmb)
lcm1 cm1 xint1.xota.cmfb 1e12
lvg2p xint2.vgp vcmi 1e12
lvg2n xint2.vgn vcmi 1e12
bcm2 cm2 0 v = (v(x2p) + v(x2n)) / 2 - v(vcm) + v(xint2.xota.vcmb)
lcm2 cm2 xint2.xota.cmfb 1e12

* start the solver near the operating point
.nodeset v(o1p)=0.9 v(o1n)=0.9 v(x1p)=0.9 v(x1n)=0.9 v(x2p)=0.9 v(x2n)=0.9
.nodeset v(xint1.xota.ctrl)=0.66 v(xint1.xota.cmfb)=0.66 v(xint2.xota.ctrl)=0.66 v(xint2.xota.cmfb)=0.66

.control
set state_names = ( integrating holding reset ringdown )
let least = 1e3
foreach s 1 2 3 4
  set state = $state_names[$s]
  echo "measuring int1 $state"

  * inject the differential voltage and current, then the tie voltage and current
  foreach injection dm_voltage dm_current tie_voltage tie_current
    alterparam state=$s
    alterparam dm_voltage=0
    alterparam dm_current=0
    alterparam tie_voltage=0
    alterparam tie_current=0
    alterparam $injection=1
    reset
    save o1p o1n x1p x1n vbreakp#branch vbreakn#branch xint1.xota.cmfb xint1.xota.ctrl tie_copy
    ac dec 20 1e3 1e10
    let cmfb = v(xint1.xota.cmfb)
    let ctrl = v(xint1.xota.ctrl)
    set {$injection}_plot = $curplot
  end

  * combine the two injections of each loop
  let dm_tv = -({$dm_voltage_plot}.o1p - {$dm_voltage_plot}.o1n)/({$dm_voltage_plot}.x1p - {$dm_voltage_plot}.x1n)
  let dm_ix = {$dm_current_plot}.vbreakn#branch - {$dm_current_plot}.vbreakp#branch
  let dm_ti = (2 - dm_ix)/dm_ix
  let loop_dm = (dm_tv*dm_ti - 1)/(dm_tv + dm_ti + 2)
  let cm_tv = -{$tie_voltage_plot}.cmfb/{$tie_voltage_plot}.ctrl
  let cm_ix = ({$tie_current_plot}.cmfb - {$tie_current_plot}.ctrl)/{$tie_current_plot}.tie_copy
  let cm_ti = (1 - cm_ix)/cm_ix
  let loop_cm = (cm_tv*cm_ti - 1)/(cm_tv + cm_ti + 2)

  * find the least margin over the unity-gain crossings
  foreach loop dm cm
    let gain = db(loop_{$loop})
    let phase = 180/pi*cph(loop_{$loop})
    let last = length(gain) - 1
    let margin = 1e3
    let crossover = 0
    let n = 0
    while n < last
      if gain[n]*gain[n+1] <= 0 and gain[n] <> gain[n+1]
        let t = gain[n]/(gain[n] - gain[n+1])
        let at = 180 + phase[n] + t*(phase[n+1] - phase[n])
        if at < margin
          let margin = at
          let crossover = real(frequency[n])*(real(frequency[n+1])/real(frequency[n]))^t
        end
      end
      let n = n + 1
    end
    let peak = vecmax(gain)
    let start = abs(phase[0])

    * report the margin, or stop the run where the loop cannot be judged
    if crossover > 0
      if start > 90
        echo "Error: the int1 $state $loop loop phase is beyond 90 degrees at 1 kHz"
      else
        echo "pm_int1_{$state}_{$loop}_deg = $&margin"
        echo "fc_int1_{$state}_{$loop}_hz = $&crossover"
        if margin < least
          let least = margin
        end
      end
    else
      if peak < 0
        * Below unity gain at every frequency the loop cannot ring, so it counts as 180 degrees.
        echo "peak_int1_{$state}_{$loop}_db = $&peak"
        echo "pm_int1_{$state}_{$loop}_deg = 180"
        if 180 < least
          let least = 180
        end
      else
        echo "Error: no margin for the int1 $state $loop loop, which has no unity-gain crossing from 1 kHz to 10 GHz or no loop gain"
      end
    end
    unlet gain phase margin crossover peak start
  end
end
echo "pm_deg = $&least"
quit
.endc
