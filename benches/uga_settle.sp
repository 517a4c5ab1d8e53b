uga settling bench: output time constant under the branch load
* =============================================================================
* uga_settle.sp    amplifier step response for the model's bandwidth
* =============================================================================
* One amplifier on the bias and trim string at the chosen code drives the
* branch capacitors that hang on an output in its busiest phase, about 1 pF
* a side (C3 or C4 of 512 fF, its own refresh branches and the follower).
* A 20 mV differential input step is read at 63.2 % of its final change,
* and the output's last exit from 0.1 % of that change gives its settling.

.param trim=16
.param cload=1p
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
* Amplifier, input step at 10 ns
* -----------------------------------------------------------------------------
vsg   sg 0 pwl(0 -0.01 10n -0.01 10.01n 0.01)
esgp  sgp vcmi sg 0 0.5
esgn  sgn vcmi sg 0 -0.5
xg    sgp sgn ogp ogn vb1 vb2 vpw vdd 0 uga
clp   ogp 0 {cload}
cln   ogn 0 {cload}

.control
set num_threads=1
tran 2p 20n 0 2p
let out = v(ogp) - v(ogn)
meas tran start find out at=9.9n
meas tran final find out at=20n
let mark = start + 0.632*(final - start)
meas tran crossing when out=mark rise=1 from=10n
let tau_ns = (crossing - 10.005n)*1e9
let bw_mhz = 1e3/(2*pi*tau_ns)
echo "tau_ns = $&tau_ns"
echo "bw_mhz = $&bw_mhz"

let settle_error = abs(out - final)/abs(final - start)
meas tran last_exit when settle_error=1e-3 cross=last from=10n
let settle_ns = (last_exit - 10.005n)*1e9
echo "settle_ns = $&settle_ns"
.endc
.end
