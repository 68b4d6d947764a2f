* The whole modulator on transistors, its pins driven as "Architecture and budgets", section 2, states. Included by
* the mod_* decks, which set the parameters below and the supply source `vsup vsup 0 ...`.
*   u      DC input in FS (INP - INN = u Vref)        ua, fin   sine amplitude (FS) and frequency
*   test   TEST pin level (0/1)                       tsel      TSEL pin level (0/1)
*   trst   RST high from 0 to trst (s)               rsthi     RST level before trst (1 high, 0 low)
*   tsel   also sets the expected test level lvl = 0.5 - tsel (FS), written for mod_test
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/ffsum.spice
.include $ROOT/spice/pelsupplymod.spice

* supply: {vdd} through 1 ohm, 100 pF decoupling off chip; an ammeter at the pin
rsup    vsup nvdds 1
cdec    nvdds 0 100p
vam_vdd nvdds nvdd 0
* references and common mode: bench sources through 50 ohm
vrp     nrp 0 0.8
rrp     nrp nrefps 50
vam_vrefp nrefps nrefp 0
vrn     nrn 0 0.3
rrn     nrn nrefns 50
vam_vrefn nrefns nrefn 0
vcms    ncms 0 0.55
rcm     ncms nvcms 50
vam_vcm nvcms nvcm 0
* input: VCM +- (u + ua sin) Vref/2 through 1 kohm a side
vinp    ninps 0 dc {0.55 + u*0.25} sin({0.55 + u*0.25} {ua*0.25} {fin} 0 0 0)
vinn    ninns 0 dc {0.55 - u*0.25} sin({0.55 - u*0.25} {-ua*0.25} {fin} 0 0 0)
rinp    ninps ninp 1k
rinn    ninns ninn 1k
vuin    nuin 0 {u}
vlvl    nlvl 0 {0.5 - tsel}
* bias: 10 uA into the pin, 10 Mohm in parallel
iib     nvdds nibs 10u
rib     nvdds nibs 10meg
vam_ibias nibs nib 0
* clock: 5.12 MHz, 50 %, 1 ns edges, through 50 ohm; first rising edge at 10 ns
vclk    nclks 0 pulse(0 {vdd} 10n 1n 1n 96.66n 195.3125n)
rclk    nclks nclk 50
* digital controls from the logic, through 1 kohm
vrst    nrsts 0 pwl(0 {rsthi*vdd} {trst} {rsthi*vdd} {trst+1n} 0)
rrst    nrsts nrst 1k
vtest   ntests 0 {test*vdd}
rtest   ntests ntest 1k
vtsel   ntsels 0 {tsel*vdd}
rtsel   ntsels ntsel 1k
* DOUT drives the logic's input: 10 fF
cdout   ndout 0 10f
* Time-step guard (bench only; it drives nothing of the chip): time-step breakpoints every 0.25 ns from
* 2 to 9.75 ns after each rising CLK edge, where ph2 has ended and clkgen's delay ramps release ph1
* (4.4 ns after the edge at ff_cold, 6.9-7.3 ns at ss_cold and ss_hot), and at 2-5 ns after each falling
* edge. Without them ngspice grew its step to 0.25-0.5 ns on the slow delay ramp, the Newton solution at
* the ph1 edge went to NaN (ngdebug: "node nvdds is nan") and no smaller step recovered it: "timestep
* too small", in 7 modulator runs of one whole sign-off. The four of those runs repeated with this
* guard ended cleanly (docs/design-notes.md, "simulation").
vbrk    nbrk 0 pwl(0 0 12.00n 0 12.25n 1 12.50n 0 12.75n 1 13.00n 0 13.25n 1 13.50n 0 13.75n 1 14.00n 0 14.25n 1 14.50n 0 14.75n 1 15.00n 0 15.25n 1 15.50n 0 15.75n 1 16.00n 0 16.25n 1 16.50n 0 16.75n 1 17.00n 0 17.25n 1 17.50n 0 17.75n 1 18.00n 0 18.25n 1 18.50n 0 18.75n 1 19.00n 0 19.25n 1 19.50n 0 19.75n 1 195.3125n 0) r=0
rbrk    nbrk 0 1meg
vbrk2   nbrk2 0 pulse(0 1 109.66n 1n 1n 1n 195.3125n)
rbrk2   nbrk2 0 1meg

xdut nvdd 0 ninp ninn nrefp nrefn nvcm nib nclk nrst ntest ntsel ndout pelsupplymod
