bias_op: bias cell with its loads, at 5.12 MHz
* IBIAS: 10 uA from the supply into the pin, 10 Mohm in parallel. VCM: 0.55 V through 50 ohm.
* VDD: {vdd} through 1 ohm with 100 pF off chip.
* ib1 and ib2 each sink from a diode-connected PMOS like the OTAs' bias input (node 0.5-0.7 V).
* vcmi and vcmo each carry a switched-capacitor load, switched by the project's own switch cells at
* 5.12 MHz: plates that reset to the tap in one phase and meet a far node in the other.
*   vcmi: 3.75 pF (Cs1 top plates 2 x 1.1 pF, Cs2 2 x 0.275 pF, summing node 2 x 0.5 pF), half of it
*         meeting vcmi + 0.02 + 0.1 V, half vcmi + 0.02 - 0.1 V: +-0.1 V differential and a 20 mV
*         common-mode error each cycle (the summing node's window at the strobe).
*   vcmo: 2.45 pF (ffsum x1/x2 plates 2 x 0.45 pF, int2 bottom plates 2 x 0.275 pF, and 2 x 0.5 pF
*         allowed for the two OTAs' CMFB references), half meeting vcmo + 0.02 + 0.15 V, half
*         vcmo + 0.02 - 0.15 V (x2 at its 0.3 V differential peak, 20 mV common-mode error).
* Prints, over the last 5 of 25 cycles: vcmi_v, vcmo_v (means), ripple_vcmi_mv, ripple_vcmo_mv
* (peak to peak), ib1_ua, ib2_ua, idd_ua (all of the supply: cell, IBIAS source and both sinks'
* loads), icell_ua (the cell's own vdd pin), ivcm_ua (drawn from VCM) and ib1_node_v (ib1's pin).

.param tper=195.3n
vsup vsup 0 {vdd}
rsup vsup vdd 1
csup vdd 0 100p
ibs vdd ibias 10u
rbs vdd ibias 10meg
vcms vcms 0 0.55
rcms vcms vcm 50

vmc vdd vddc 0
x1 vddc 0 ibias vcm ib1 ib2 vcmi vcmo bias

* the OTAs' bias inputs: diode-connected PMOS, currents read by vm1 / vm2
xp1 d1 d1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
vm1 d1 ib1 0
xp2 d2 d2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
vm2 d2 ib2 0

* two non-overlapping phases, 1 ns edges: pa (reset to the tap) is high at t = 0
vpa pa 0 pulse({vdd} 0 95.65n 1n 1n 94.65n {tper})
vpb pb 0 pulse(0 {vdd} 97.65n 1n 1n 94.65n {tper})
vfip fip 0 0.37
vfin fin 0 0.17
vfop fop 0 0.52
vfon fon 0 0.22
* vcmi load
xsi1 vcmi pip pa 0 swn4
xsi2 pip fip pb 0 swn4
cip pip 0 1.875p
xsi3 vcmi pin pa 0 swn4
xsi4 pin fin pb 0 swn4
cin pin 0 1.875p
* vcmo load
xso1 vcmo pop pa 0 swnl2
xso2 pop fop pb 0 swnl2
cop pop 0 1.225p
xso3 vcmo pon pa 0 swnl2
xso4 pon fon pb 0 swnl2
con pon 0 1.225p

.save v(vcmi) v(vcmo) v(ib1) i(vm1) i(vm2) i(vsup) i(vmc) i(vcms)
.control
tran 0.5n 4.8825u
meas tran vcmi_v avg v(vcmi) from=3.906u to=4.8825u
meas tran vcmo_v avg v(vcmo) from=3.906u to=4.8825u
meas tran vimax max v(vcmi) from=3.906u to=4.8825u
meas tran vimin min v(vcmi) from=3.906u to=4.8825u
meas tran vomax max v(vcmo) from=3.906u to=4.8825u
meas tran vomin min v(vcmo) from=3.906u to=4.8825u
meas tran i1 avg i(vm1) from=3.906u to=4.8825u
meas tran vib1 avg v(ib1) from=3.906u to=4.8825u
meas tran i2 avg i(vm2) from=3.906u to=4.8825u
meas tran isup avg i(vsup) from=3.906u to=4.8825u
meas tran icell avg i(vmc) from=3.906u to=4.8825u
meas tran ivcm avg i(vcms) from=3.906u to=4.8825u
let ripple_vcmi_mv = (vimax - vimin) * 1e3
let ripple_vcmo_mv = (vomax - vomin) * 1e3
let ib1_ua = i1 * 1e6
let ib2_ua = i2 * 1e6
let idd_ua = -isup * 1e6
let icell_ua = icell * 1e6
let ivcm_ua = -ivcm * 1e6
echo "ripple_vcmi_mv = $&ripple_vcmi_mv"
echo "ripple_vcmo_mv = $&ripple_vcmo_mv"
echo "ib1_ua = $&ib1_ua"
echo "ib1_node_v = $&vib1"
echo "ib2_ua = $&ib2_ua"
echo "idd_ua = $&idd_ua"
echo "icell_ua = $&icell_ua"
echo "ivcm_ua = $&ivcm_ua"
.endc
.end
