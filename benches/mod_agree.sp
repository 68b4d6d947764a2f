mod_agree: whole modulator on transistors, -6 dBFS sine, 533 cycles at tt
* A 10 kHz sine at 0.5 FS (one period in the 512 cycles after 20 settling cycles). The post script
* prints power_mw (supply, references, VCM and the bias pin, from the transient) and the first
* integrator's output rms x1_rms_v, which the model is compared with.
.param u=0 ua=0.5 fin=10k test=0 tsel=0 trst=400n rsthi=1
vsup vsup 0 {vdd}
.include $ROOT/benches/mod_pins.inc
.control
save v(nclk) v(ndout) v(nvdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(nrefp) v(nrefn) v(nvcm) v(nib) i(vam_vdd) i(vam_vrefp) i(vam_vrefn) i(vam_vcm) i(vam_ibias)
tran 5n 104.2u
rusage time
let clk = v(nclk)
let dout = v(ndout)
let vdd = v(nvdd)
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let v_vdd = v(nvdd)
let i_vdd = i(vam_vdd)
let v_vrefp = v(nrefp)
let i_vrefp = i(vam_vrefp)
let v_vrefn = v(nrefn)
let i_vrefn = i(vam_vrefn)
let v_vcm = v(nvcm)
let i_vcm = i(vam_vcm)
let v_ibias = v(nib)
let i_ibias = i(vam_ibias)
write mod.raw clk dout vdd x1 x2 v_vdd i_vdd v_vrefp i_vrefp v_vrefn i_vrefn v_vcm i_vcm v_ibias i_ibias
.endc
.end
