Chopped output excursion from a 3-sigma offset into an ideal RC load

* offset current of a die at the 9 mV budget, Gm for 3 MHz into 2 pF
.param gm = {2*3.14159265*3e6*2e-12}
.param ioffset = {gm*9e-3}
.param copy = 4
.param fin = 250
.csparam gm = {gm}
.csparam ioffset = {ioffset}
.csparam fin = {fin}

* phase 1 and phase 2 of three equal phases at 1 kHz
Vphase1 p1 0 pulse(0 1 0 1n 1n 333.33u 1m)
Vphase2 p2 0 pulse(0 1 333.33u 1n 1n 333.33u 1m)

* pair offset into 1 MOhm and 220 pF
Boffset1 0 o1 I = ioffset*v(p1)
Boffset2 0 o2 I = -ioffset*v(p2)
Roffset1 o1 0 1meg
Coffset1 o1 0 220p
Roffset2 o2 0 1meg
Coffset2 o2 0 220p

* pair offset into 100 kOhm and 2.2 nF
Boffset3 0 f1 I = ioffset*v(p1)
Boffset4 0 f2 I = -ioffset*v(p2)
Roffset3 f1 0 100k
Coffset3 f1 0 2.2n
Roffset4 f2 0 100k
Coffset4 f2 0 2.2n

* DUT injection of 5 nA into 1 MOhm and 50 nA into 100 kOhm
Btone1 0 t1 I = copy*5n*sin(2*pi*fin*time)*v(p1)
Btone2 0 t2 I = -copy*5n*sin(2*pi*fin*time)*v(p2)
Rtone1 t1 0 1meg
Ctone1 t1 0 220p
Rtone2 t2 0 1meg
Ctone2 t2 0 220p
Btone3 0 u1 I = copy*50n*sin(2*pi*fin*time)*v(p1)
Btone4 0 u2 I = -copy*50n*sin(2*pi*fin*time)*v(p2)
Rtone3 u1 0 100k
Ctone3 u1 0 2.2n
Rtone4 u2 0 100k
Ctone4 u2 0 2.2n

.control
set num_threads=1
set rndseed=1
tran 1u 20m 0 1u
linearize

* last 4 ms, one injection period and four chopping cycles
let first = 16000
let last = 19999
let t = time[first,last]

let gm_us = 1e6*gm
let offset_current_ua = 1e6*ioffset
print gm_us offset_current_ua

* vref is ground here, so every level is a move from vref
let w = v(o1)[first,last]
let r1meg_out1_max_mv = 1000*vecmax(w)
let r1meg_out1_min_mv = 1000*vecmin(w)
let r1meg_out1_mean_mv = 1000*mean(w)
let r1meg_out2_min_mv = 1000*vecmin(v(o2)[first,last])
print r1meg_out1_max_mv r1meg_out1_min_mv r1meg_out1_mean_mv r1meg_out2_min_mv

let w = v(f1)[first,last]
let r100k_out1_max_mv = 1000*vecmax(w)
let r100k_out1_min_mv = 1000*vecmin(w)
let r100k_out1_mean_mv = 1000*mean(w)
let r100k_out2_min_mv = 1000*vecmin(v(f2)[first,last])
print r100k_out1_max_mv r100k_out1_min_mv r100k_out1_mean_mv r100k_out2_min_mv

* 250 Hz component of out1 - out2
let w = v(t1)[first,last] - v(t2)[first,last]
let re = 2*mean(w*cos(2*pi*fin*t))
let im = 2*mean(w*sin(2*pi*fin*t))
let r1meg_dut_amplitude_mv = 1000*sqrt(re^2 + im^2)
let w = v(u1)[first,last] - v(u2)[first,last]
let re = 2*mean(w*cos(2*pi*fin*t))
let im = 2*mean(w*sin(2*pi*fin*t))
let r100k_dut_amplitude_mv = 1000*sqrt(re^2 + im^2)
print r1meg_dut_amplitude_mv r100k_dut_amplitude_mv

* offset and injection together on one output
let r100k_out1_peak_mv = 1000*vecmax(abs(v(f1)[first,last] + v(u1)[first,last]))
print r100k_out1_peak_mv
.endc
.end
