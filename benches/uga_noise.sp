uga noise bench: amplifier output noise and a poly resistor check
* =============================================================================
* uga_noise.sp    output noise of one amplifier under the branch load
* =============================================================================
* One amplifier on the bias and trim string at code 16 drives 1 pF a side,
* as in uga_settle.sp. Its differential output noise, integrated up to
* 10 GHz, is what each branch capacitor samples from it. A res_high_po of
* about 200 kOhm into 1 MOhm shows that the kit's poly resistor is noisy: the
* density must read sqrt(4kT R||1M) at 27 C, where this bench is run.

.param trim=16
.param t4={floor(trim/16)} t3={floor(trim/8)-2*floor(trim/16)}
+ t2={floor(trim/4)-2*floor(trim/8)} t1={floor(trim/2)-2*floor(trim/4)}
+ t0={trim-2*floor(trim/2)}

.include blocks/uga.sp
.include blocks/bias.sp
.include blocks/trimdac.sp

.csparam vdd={vdd}

* -----------------------------------------------------------------------------
* Supplies, code
* -----------------------------------------------------------------------------
vdd  vdd 0 {vdd}
vpd  pd  0 0
vt0  trim0 0 {t0*vdd}
vt1  trim1 0 {t1*vdd}
vt2  trim2 0 {t2*vdd}
vt3  trim3 0 {t3*vdd}
vt4  trim4 0 {t4*vdd}

xbias vdd 0 pd vpw vb1 vb2 vbo vcmi vocm vpwtop biasok bias
xtrim vdd 0 pd trim0 trim1 trim2 trim3 trim4 vpwtop vpw trimdac

* -----------------------------------------------------------------------------
* Amplifier with inputs at VCMI
* -----------------------------------------------------------------------------
vsg   sg 0 dc 0 ac 1
esgp  sgp vcmi sg 0 0.5
esgn  sgn vcmi sg 0 -0.5
xg    sgp sgn ogp ogn vb1 vb2 vpw vdd 0 uga
clp   ogp 0 1p
cln   ogn 0 1p

* -----------------------------------------------------------------------------
* Poly resistor alone
* -----------------------------------------------------------------------------
vres  rtop 0 dc 1 ac 1
xres  rtop rout 0 sky130_fd_pr__res_high_po w=1.41 l=150
rload rout 0 1meg

* The sign-off options select KLU, which breaks .noise in ngspice.
.option sparse

.control
set num_threads=1
set sqrnoise
noise v(ogp, ogn) vsg dec 20 1k 10g
setplot noise2
let output_noise_uv = 1e6*sqrt(onoise_total)
echo "output_noise_uv = $&output_noise_uv"

op
let resistance = 1e6*(1/v(rout) - 1)
let resistor_kohm = resistance/1e3
echo "resistor_kohm = $&resistor_kohm"
let expected = sqrt(4*1.380649e-23*300.15*resistance*1e6/(resistance + 1e6))
set expected = "$&expected"
noise v(rout) vres dec 5 1k 10meg
setplot noise3
let ratio = sqrt(onoise_spectrum[0])/$expected
echo "resistor_noise_ratio = $&ratio"
.endc
.end
