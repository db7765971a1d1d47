MAYTAP amplifier loop gain in its integrators
.include ../build/design/maytap_params.spice
.include static_pins.spice

.param sel=0
.param code=16

* amplifier under test (1 or 2), switch state (1 to 4) and injection, all stepped by the control section
.param amplifier=1 state=1
.param dm_voltage=0 dm_current=0 tie_voltage=0 tie_current=0

* Reset is taken in the holding phase, and ringdown in the integrating phase with the input and DAC
* switches idle.
.param integrating_phase={amplifier == 1 ? 2 : 1}
.param phase={state == 1 || state == 4 ? integrating_phase : 3 - integrating_phase}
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

* build integrator 1, amplifier outputs o1p and o1n
xcap1 vdd 0 vcm vcmi refp refn inp inn x2p x2n vg1p vg1n x1p x1n p1 p2 p1d p1db p2d p2db
+ a1s a1sb a1z a1zb d1h d1hb d1l d1lb d1z d1zb dk dkb dkz dkzb rst
+ en_a1_0 en_a1_1 en_a1_2 en_a1_3 en_b1_0 en_b1_1 en_b1_2 en_b1_3 en_cb_0 en_cb_1 en_cb_2 en_cb_3
+ trim_q_0 trim_q_1 trim_q_2 trim_q_3 trim_q_4 maytap_capnet1
xota1 vdd 0 ib1 vcm p1 p1b p2 p2b vg1n vg1p o1p o1n maytap_ota
cwvg1p vg1p 0 8f
cwvg1n vg1n 0 8f
cwx1p x1p 0 25f
cwx1n x1n 0 25f

* build integrator 2, amplifier outputs o2p and o2n
xcap2 vdd 0 vcm vcmi refp refn x1p x1n vg2p vg2n x2p x2n p1 p2 p1d p1db p2d p2db
+ d2h d2hb d2l d2lb d2z d2zb rst
+ en_cg_0 en_cg_1 en_cg_2 en_cg_3 en_b2_0 en_b2_1 en_b2_2 en_b2_3 maytap_capnet2
xota2 vdd 0 ib2 vcm p1 p1b p2 p2b vg2n vg2p o2p o2n maytap_ota
cwvg2p vg2p 0 8f
cwvg2n vg2n 0 8f
cwx2p x2p 0 30f
cwx2n x2n 0 30f

* Load integrator 2 with the quantizer. It is held in reset, where its inputs load the least.
xcomp vdd 0 cclk x2p x2n q qb valid maytap_comp

* The differential loop is broken between the amplifier outputs and the capacitor network, and the
* common-mode loop across the metal tie between cmfb and ctrl. There a 1 A current pair stands for a
* series source of the tie resistance, which rtie_copy gives.
vbreak1p x1p o1p dc 0 ac {amplifier == 1 ? dm_voltage : 0}
vbreak1n x1n o1n dc 0 ac {amplifier == 1 ? dm_voltage : 0} 180
ibreak1p 0 o1p dc 0 ac {amplifier == 1 ? dm_current : 0}
ibreak1n 0 o1n dc 0 ac {amplifier == 1 ? dm_current : 0} 180
itie1ctrl 0 xota1.ctrl dc 0 ac {amplifier == 1 ? tie_voltage : 0}
itie1cmfb xota1.cmfb 0 dc 0 ac {amplifier == 1 ? tie_voltage : 0}
itie1 0 xota1.cmfb dc 0 ac {amplifier == 1 ? tie_current : 0}
vbreak2p x2p o2p dc 0 ac {amplifier == 2 ? dm_voltage : 0}
vbreak2n x2n o2n dc 0 ac {amplifier == 2 ? dm_voltage : 0} 180
ibreak2p 0 o2p dc 0 ac {amplifier == 2 ? dm_current : 0}
ibreak2n 0 o2n dc 0 ac {amplifier == 2 ? dm_current : 0} 180
itie2ctrl 0 xota2.ctrl dc 0 ac {amplifier == 2 ? tie_voltage : 0}
itie2cmfb xota2.cmfb 0 dc 0 ac {amplifier == 2 ? tie_voltage : 0}
itie2 0 xota2.cmfb dc 0 ac {amplifier == 2 ? tie_current : 0}
rtie_copy tie_copy 0 sky130_fd_pr__res_generic_m1 W=1 L=1 m=1
itie_copy 0 tie_copy dc 0 ac 1

* A frozen switch state leaves the virtual grounds and cmfb on capacitors alone. Hold the virtual
* grounds about vcmi, and cmfb where the sense capacitors of the switched CMFB settle (outputs minus cmfb
* equal to vcm minus vcmb). The 1 TH inductors are open from a few hertz up, so the loops see none of it.
* The virtual grounds follow half the output difference, so at DC each amplifier stands in unity feedback
* and a mismatch offset leaves its outputs in the linear range. In reset the switches already close that
* loop, and at ff_hot the operating point of integrator 2 found no solution with both, so the servo is off.
.param servo={state == 3 ? 0 : 1}
bsv1p sv1p 0 v = v(vcmi) + servo * (v(o1p) - v(o1n)) / 2
bsv1n sv1n 0 v = v(vcmi) - servo * (v(o1p) - v(o1n)) / 2
lvg1p vg1p sv1p 1e12
lvg1n vg1n sv1n 1e12
bcm1 cm1 0 v = (v(o1p) + v(o1n)) / 2 - v(vcm) + v(xota1.vcmb)
lcm1 cm1 xota1.cmfb 1e12
bsv2p sv2p 0 v = v(vcmi) + servo * (v(o2p) - v(o2n)) / 2
bsv2n sv2n 0 v = v(vcmi) - servo * (v(o2p) - v(o2n)) / 2
lvg2p vg2p sv2p 1e12
lvg2n vg2n sv2n 1e12
bcm2 cm2 0 v = (v(o2p) + v(o2n)) / 2 - v(vcm) + v(xota2.vcmb)
lcm2 cm2 xota2.cmfb 1e12

* start the solver near the operating point
.nodeset v(o1p)=0.9 v(o1n)=0.9 v(o2p)=0.9 v(o2n)=0.9 v(x1p)=0.9 v(x1n)=0.9 v(x2p)=0.9 v(x2n)=0.9
.nodeset v(xota1.ctrl)=0.66 v(xota1.cmfb)=0.66 v(xota2.ctrl)=0.66 v(xota2.cmfb)=0.66

.control
set state_names = ( integrating holding reset ringdown )
foreach k 1 2
  foreach s 1 2 3 4
    set state = $state_names[$s]
    echo "measuring int$k $state"

    * inject the differential voltage and current, then the tie voltage and current
    foreach injection dm_voltage dm_current tie_voltage tie_current
      alterparam amplifier=$k
      alterparam state=$s
      alterparam dm_voltage=0
      alterparam dm_current=0
      alterparam tie_voltage=0
      alterparam tie_current=0
      alterparam $injection=1
      reset
      save o{$k}p o{$k}n x{$k}p x{$k}n vbreak{$k}p#branch vbreak{$k}n#branch xota{$k}.cmfb xota{$k}.ctrl tie_copy
      ac dec 20 1e3 1e10
      set {$injection}_plot = $curplot
    end

    * combine the two injections of each loop
    let dm_tv = -({$dm_voltage_plot}.o{$k}p - {$dm_voltage_plot}.o{$k}n)/({$dm_voltage_plot}.x{$k}p - {$dm_voltage_plot}.x{$k}n)
    let dm_ix = {$dm_current_plot}.vbreak{$k}n#branch - {$dm_current_plot}.vbreak{$k}p#branch
    let dm_ti = (2 - dm_ix)/dm_ix
    let loop_dm = (dm_tv*dm_ti - 1)/(dm_tv + dm_ti + 2)
    let cm_tv = -{$tie_voltage_plot}.xota{$k}.cmfb/{$tie_voltage_plot}.xota{$k}.ctrl
    let cm_ix = ({$tie_current_plot}.xota{$k}.cmfb - {$tie_current_plot}.xota{$k}.ctrl)/{$tie_current_plot}.tie_copy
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
          echo "Error: the int$k $state $loop loop phase is beyond 90 degrees at 1 kHz"
        else
          echo "pm_int{$k}_{$state}_{$loop}_deg = $&margin"
          echo "fc_int{$k}_{$state}_{$loop}_hz = $&crossover"
          echo "pm_deg = $&margin"
        end
      else
        if peak < 0
          * Below unity gain at every frequency the loop cannot ring, so it counts as 180 degrees.
          echo "peak_int{$k}_{$state}_{$loop}_db = $&peak"
          echo "pm_int{$k}_{$state}_{$loop}_deg = 180"
          echo "pm_deg = 180"
        else
          echo "Error: no margin for the int$k $state $loop loop, which has no unity-gain crossing from 1 kHz to 10 GHz or no loop gain"
        end
      end
      unlet gain phase margin crossover peak start
    end
  end
end
quit
.endc
