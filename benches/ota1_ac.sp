* ota1_ac: OTA1 in the first integrator, both phases: open-loop gain, loop gain, supply current, CMFB point, noise
*
* Integration phase (ph2): Cs1 = 1.1 pF per side on each virtual ground, its bottom plate at the
* reference common mode through the charge-transfer path's series resistance (3 kohm, the int1 switch
* budget at ss_cold), Ci1 = 4.4 pF from each output to the opposite input, 50 fF of wiring a side.
* Sampling phase (ph1): Cs1 is off the virtual ground, so beta rises, and each output drives int2's Cs2
* (0.275 pF, its top plate to vcmi) and ffsum's C1 (0.2 pF onto the floating summing node) through
* their sampling switches; OTA1's switched CMFB cap sits between output and ctrl.
* Supplies from {vdd} through 1 ohm, 10 uA into ib from a current source with 10 Mohm beside it,
* vcmo/vcmi/reference from 50 ohm sources, phases from 5.12 MHz pulse sources with 1 ns edges through 50 ohm.
* 1. Transient, clocked, ph1 loads off: RST (the CMFB precharge) for 2.75 cycles, then 9.25 cycles; the
*    last cycle gives idd_ua (supply current), vctrl_v (the CMFB control node) and vocm_v.
* 2. Phases static in ph2 (the sources' dc values), RST low; the control node is held at the transient's
*    DC point through 10 Mohm, so that the CMFB caps still close the common-mode loop in AC.
* 3. AC in ph2, then again with the phases and loads of ph1 (3c): the loop is broken at the OTA inputs by
*    double injection (Middlebrook), a series voltage source and a shunt current source at each input,
*    with the virtual grounds' DC from vcmi through a huge inductor; T = (Tv Ti - 1)/(Tv + Ti + 2), exact
*    with the OTA's input capacitance in place. A = vout_diff/vin_diff at the OTA inputs.
*    wrdata ota_ac.dat (ph2: A, T) and ota_ac_ph1.dat (ph1: A, T); the post script takes the lower
*    margin of the two. Common-mode loop in ph2: current injections at ctrl and at the output common
*    mode (section 3b); wrdata ota_cm.dat, the two-port impedances z11, z12, z21, z22 from which the
*    post script takes the loop gain and cm_pm_deg.
* 4. .noise (estimates) in ph2: noise_white_nv_est and noise_inband_uv_est, input-referred (section 4 below).

* ---- supplies and bench sources ----
Vsup vdds 0 {vdd}
Rsup vdds vdd 1
Iib ib 0 10u
Rib ib 0 10meg noisy=0
Vcmo vcmos 0 0.35
Rcmo vcmos vcmo 50 noisy=0
Vcmi vcmis 0 0.25
Rcmi vcmis vcmi 50 noisy=0
Vref vrefs 0 0.55
Rref vrefs vref 50 noisy=0
* phases, 5.12 MHz, 1 ns edges, 2 ns gaps, through 50 ohm; the run starts in the integration phase ph2;
* the dc values hold ph2 (and RST high, for the transient's operating point)
.param tclk=195.3125n
Vph2 ph2s 0 dc {vdd} pulse({vdd} 0 {tclk/2-4n} 1n 1n {tclk/2+2n} {tclk})
Vph2b ph2bs 0 dc 0 pulse(0 {vdd} {tclk/2-4n} 1n 1n {tclk/2+2n} {tclk})
Vph1 ph1s 0 dc 0 pulse(0 {vdd} {tclk/2-1n} 1n 1n {tclk/2-4n} {tclk})
Vph1b ph1bs 0 dc {vdd} pulse({vdd} 0 {tclk/2-1n} 1n 1n {tclk/2-4n} {tclk})
Vrst rsts 0 dc {vdd} pulse({vdd} 0 {2.75*tclk} 1n 1n 1 2)
Vrstb rstbs 0 dc 0 pulse(0 {vdd} {2.75*tclk} 1n 1n 1 2)
Rph1 ph1s ph1 50 noisy=0
Rph1b ph1bs ph1b 50 noisy=0
Rph2 ph2s ph2 50 noisy=0
Rph2b ph2bs ph2b 50 noisy=0
Rrst rsts rst 50 noisy=0
Rrstb rstbs rstb 50 noisy=0

* ---- the first integrator around the OTA, integration phase ----
* Cs1 = 4 x 0.275 pF per side (cap_cmim units as in int1); bottom plate to the reference through 3 kohm
XCs1p fbp bp cap_cmim w=13.49u l=13.49u m=4
XCs1n fbn bn cap_cmim w=13.49u l=13.49u m=4
Rbp bp vref 3k noisy=0
Rbn bn vref 3k noisy=0
* Ci1 = 16 x 0.275 pF from each output to the opposite input
XCi1p fbp outn cap_cmim w=13.49u l=13.49u m=16
XCi1n fbn outp cap_cmim w=13.49u l=13.49u m=16
* wiring, 50 fF a side
Cwp outp 0 50f
Cwn outn 0 50f
* virtual grounds: DC from vcmi through a huge inductor (open at every AC frequency here)
Lvgp fbp vcmi 1e12
Lvgn fbn vcmi 1e12
* loop break at the OTA inputs: series voltage injection (Vz) and shunt current injection (Iz)
Vzp gp fbp dc 0 ac 0.5
Vzn gn fbn dc 0 ac 0.5 180
Izp 0 gp dc 0 ac 0
Izn 0 gn dc 0 ac 0 180
* CMFB control node: open (1e15 ohm) in the transient; for the AC analyses it is held at the transient's
* DC point through 10 Mohm (a larger value loses the node to the gate and switch leakage on it); being a
* common-mode node, it does not load the differential mode. Lctl opens the hold at every AC frequency,
* so that the common-mode loop sees ctrl loaded only by the OTA.
Vctl ctls 0 dc 0.5
Rctl ctls ctlm 1e15 noisy=0
Lctl ctlm xota.ctrl 1e12
* common-mode loop: current injection into ctrl and into both outputs (0.5 A each), off unless used
Icmc 0 xota.ctrl dc 0 ac 0
Icmp 0 outp dc 0 ac 0
Icmn 0 outn dc 0 ac 0

xota vdd 0 gp gn outp outn vcmo ib ph1 ph1b ph2 ph2b rst rstb ota1

* ---- sampling-phase loads on x1, switched in for section 3c ----
* Kit NMOS with the sizes of int2's and ffsum's switch cells (swnl2, swn, swnl), gated by ld, which is
* low until the ph1 runs. The summing node's other caps (Cu and C2, 11 units) sit on low-impedance
* sources; 30 fF stands for its wiring and the comparator's input.
Vld lds 0 dc 0
Rld lds ld 50 noisy=0
XMsap outp ld bs2p 0 sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XMsan outn ld bs2n 0 sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XCs2p ts2p bs2p cap_cmim w=9.52u l=9.52u m=2
XCs2n ts2n bs2n cap_cmim w=9.52u l=9.52u m=2
XMs2p ts2p ld vcmi 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMs2n ts2n ld vcmi 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMf1p outp ld f1p 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMf1n outn ld f1n 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XC1p sump f1p cap_cmim w=4.03u l=4.03u m=8
XC1n sumn f1n cap_cmim w=4.03u l=4.03u m=8
XCup sump 0 cap_cmim w=4.03u l=4.03u m=11
XCun sumn 0 cap_cmim w=4.03u l=4.03u m=11
Csump sump 0 30f
Csumn sumn 0 30f
* DC paths for the nodes that float while ld is low
Rbs2p bs2p vcmo 1e12 noisy=0
Rbs2n bs2n vcmo 1e12 noisy=0
Rts2p ts2p vcmi 1e12 noisy=0
Rts2n ts2n vcmi 1e12 noisy=0
Rf1p f1p vcmo 1e12 noisy=0
Rf1n f1n vcmo 1e12 noisy=0
Rsump sump vcmi 1e12 noisy=0
Rsumn sumn vcmi 1e12 noisy=0

.control
* ---- 1. transient ----
save v(outp) v(outn) v(xota.ctrl) v(ib) i(vsup)
tran 0.25n 2.34375u
let vocm = (v(outp) + v(outn))/2
meas tran vctrl_v avg v(xota.ctrl) from=2.1484375u to=2.34375u
meas tran vocm_v avg vocm from=2.1484375u to=2.34375u
meas tran vib_v avg v(ib) from=2.1484375u to=2.34375u
let ivdd = -i(vsup)
meas tran idd_a avg ivdd from=2.1484375u to=2.34375u
let idd_ua = idd_a*1e6
echo "idd_ua = $&idd_ua"
echo "vctrl_v = $&vctrl_v"
echo "vocm_v = $&vocm_v"
echo "vib_v = $&vib_v"
* ---- 2. AC operating point: the output common mode is open-loop at DC (the CMFB caps pass no DC), so
* the held source is set within +-0.1 V of the transient's ctrl by 30 bisection steps, until the
* operating point's output common mode equals the transient's ----
alter rctl = 10meg
alter vrst dc = 0
alter vrstb dc = @vsup[dc]
setplot const
let sw = 0
let bfu = 0
let vtarget = tran1.vocm_v
let lo = tran1.vctrl_v - 0.1
let hi = tran1.vctrl_v + 0.1
let k = 0
while k < 30
  let mid = (lo + hi)/2
  alter vctl dc = mid
  op
  let vo = (v(outp) + v(outn))/2
  if vo > const.vtarget
    let const.lo = const.mid
  else
    let const.hi = const.mid
  end
  destroy
  setplot const
  let k = k + 1
end
alter vctl dc = mid
op
let vocm_op = (v(outp) + v(outn))/2
let vctrl_op = v(xota.ctrl)
echo "AC operating point: ctrl $&vctrl_op V, output common mode $&vocm_op V"
* ---- 3. AC: voltage injection, then current injection; T from both, A from the first ----
save v(outp) v(outn) v(gp) v(gn) v(fbp) v(fbn) v(xota.ctrl) i(vzp) i(vzn)
ac dec 20 1k 10g
alter vzp acmag = 0
alter vzn acmag = 0
alter izp acmag = 0.5
alter izn acmag = 0.5
ac dec 20 1k 10g
let vx = ac1.v(gp) - ac1.v(gn)
let tv = -(ac1.v(fbp) - ac1.v(fbn))/vx
let r = i(vzp) - i(vzn)
let ti = r/(1 - r)
let T = (tv*ti - 1)/(tv + ti + 2)
let A = (ac1.v(outp) - ac1.v(outn))/vx
set wr_singlescale
set wr_vecnames
wrdata ota_ac.dat A T
let tmag = mag(T)
meas ac bfu_hz when tmag=1 fall=1
let const.bfu = bfu_hz
* ---- 3b. AC, common-mode loop: it closes inside the OTA (Cm from each output to ctrl, ctrl on the
* output stage's PMOS gates), where no series source can break it. A current into ctrl, then a common-mode
* current into the outputs, give the two-port between ctrl and the output common mode; the post script
* takes the loop gain from it as Bode's return difference of the ctrl-to-output transconductance. ----
alter izp acmag = 0
alter izn acmag = 0
alter icmc acmag = 1
ac dec 20 1k 10g
alter icmc acmag = 0
alter icmp acmag = 0.5
alter icmn acmag = 0.5
ac dec 20 1k 10g
let z11 = ac3.v(xota.ctrl)
let z21 = (ac3.v(outp) + ac3.v(outn))/2
let z12 = v(xota.ctrl)
let z22 = (v(outp) + v(outn))/2
wrdata ota_cm.dat z11 z12 z21 z22
alter icmp acmag = 0
alter icmn acmag = 0
* ---- 3c. AC in the sampling phase: the phases' dc values to ph1, the loads on x1 switched in, and Cs1
* off the virtual ground (its bottom plate's path opened, so that it carries no current); voltage, then
* current injection as above ----
alter vph1 dc = @vsup[dc]
alter vph1b dc = 0
alter vph2 dc = 0
alter vph2b dc = @vsup[dc]
alter vld dc = @vsup[dc]
alter rbp = 1e15
alter rbn = 1e15
alter vzp acmag = 0.5
alter vzn acmag = 0.5
ac dec 20 1k 10g
alter vzp acmag = 0
alter vzn acmag = 0
alter izp acmag = 0.5
alter izn acmag = 0.5
ac dec 20 1k 10g
let vx = ac5.v(gp) - ac5.v(gn)
let tv = -(ac5.v(fbp) - ac5.v(fbn))/vx
let r = i(vzp) - i(vzn)
let ti = r/(1 - r)
let T = (tv*ti - 1)/(tv + ti + 2)
let A = (ac5.v(outp) - ac5.v(outn))/vx
wrdata ota_ac_ph1.dat A T
* back to ph2 for .noise
alter vph1 dc = 0
alter vph1b dc = @vsup[dc]
alter vph2 dc = @vsup[dc]
alter vph2b dc = 0
alter vld dc = 0
alter rbp = 3k
alter rbn = 3k
* ---- 4. .noise (estimates): the OTA's input-referred voltage noise, to a series source at inp, with the
* virtual grounds tied to vcmi for AC (the inductors set to 1 pH), so that the pair's gate-leakage shot
* noise, a current that the integrator takes in as charge, is not read as OTA voltage noise.
* White: the lowest density from 100 kHz to 10 MHz. In-band: that density folded by sampling,
* S (pi/2) beta fu / OSR with OSR = 128 and beta fu from T above, plus the 1/f part above it from
* 78 Hz to 20 kHz (noise_1f_uv_est) ----
alter izp acmag = 0
alter izn acmag = 0
alter vzp acmag = 1
alter vzn acmag = 0
alter lvgp = 1e-12
alter lvgn = 1e-12
delete all
noise v(outp,outn) vzp dec 10 100k 10meg
setplot previous
let const.sw = vecmin(inoise_spectrum)
noise v(outp,outn) vzp dec 20 78 20k
let p1f = inoise_total^2 - const.sw^2*(20e3 - 78)
let noise_white_nv_est = const.sw*1e9
let noise_inband_uv_est = sqrt(const.sw^2*pi/2*const.bfu/128 + p1f)*1e6
let noise_1f_uv_est = sqrt(p1f)*1e6
echo "noise_white_nv_est = $&noise_white_nv_est"
echo "noise_inband_uv_est = $&noise_inband_uv_est"
echo "noise_1f_uv_est = $&noise_1f_uv_est"
.endc
.end
