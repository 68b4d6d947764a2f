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
* ---- time-step guard and tolerances (bench only) ----
* Breakpoints every 0.25 ns for 10 ns after the rising CLK edge and for 20 ns after the falling one keep
* the step short while clkgen's phases switch and while the comparator regenerates or resets. Over a
* longer step the Newton iterate of those stages runs off to NaN (the kit's PSP has no limiting) and
* ngspice stops with "timestep too small". The falling edge's window covers the drawn comparator's
* slowest decisions (comp_resolve's 20 ns). trtol 20, with TMAX 5 ns from the decks' tran step, lets
* the step grow in the quiet part of each phase. chgtol stays at its default, because 1e-13 moved the
* held x2 by 3-4 mV against a reltol 1e-4 run.
.option trtol=20
vbrk    nbrk 0 pwl(0 0 10.00n 0 10.25n 1 10.50n 0 10.75n 1 11.00n 0 11.25n 1 11.50n 0 11.75n 1 12.00n 0 12.25n 1 12.50n 0 12.75n 1 13.00n 0 13.25n 1 13.50n 0 13.75n 1 14.00n 0 14.25n 1 14.50n 0 14.75n 1 15.00n 0 15.25n 1 15.50n 0 15.75n 1 16.00n 0 16.25n 1 16.50n 0 16.75n 1 17.00n 0 17.25n 1 17.50n 0 17.75n 1 18.00n 0 18.25n 1 18.50n 0 18.75n 1 19.00n 0 19.25n 1 19.50n 0 19.75n 1 20.00n 0 60.00n 0 107.66n 0 107.91n 1 108.16n 0 108.41n 1 108.66n 0 108.91n 1 109.16n 0 109.41n 1 109.66n 0 109.91n 1 110.16n 0 110.41n 1 110.66n 0 110.91n 1 111.16n 0 111.41n 1 111.66n 0 111.91n 1 112.16n 0 112.41n 1 112.66n 0 112.91n 1 113.16n 0 113.41n 1 113.66n 0 113.91n 1 114.16n 0 114.41n 1 114.66n 0 114.91n 1 115.16n 0 115.41n 1 115.66n 0 115.91n 1 116.16n 0 116.41n 1 116.66n 0 116.91n 1 117.16n 0 117.41n 1 117.66n 0 117.91n 1 118.16n 0 118.41n 1 118.66n 0 118.91n 1 119.16n 0 119.41n 1 119.66n 0 119.91n 1 120.16n 0 120.41n 1 120.66n 0 120.91n 1 121.16n 0 121.41n 1 121.66n 0 121.91n 1 122.16n 0 122.41n 1 122.66n 0 122.91n 1 123.16n 0 123.41n 1 123.66n 0 123.91n 1 124.16n 0 124.41n 1 124.66n 0 124.91n 1 125.16n 0 125.41n 1 125.66n 0 125.91n 1 126.16n 0 126.41n 1 126.66n 0 126.91n 1 127.16n 0 127.41n 1 127.66n 0 195.31n 0) r=0
rbrk    nbrk 0 1meg

xdut nvdd 0 ninp ninn nrefp nrefn nvcm nib nclk nrst ntest ntsel ndout pelsupplymod
