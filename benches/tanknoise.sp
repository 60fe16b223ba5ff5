orpid tank noise
* Supply off, so the transistors only load the tank. Ratio of the tank's own integrated
* noise to the integral of |Z|^2 gives the white current density that the transient benches
* put across the tank, as the sigma of a Gaussian current redrawn every picosecond.
.include spice/orpid.sp

VSUP vcc 0 dc 0 ac 1
RSP inp 0 50
RSN inn 0 50
RIB ibias 0 1meg
X1 vcc 0 inp inn ibias outp outn orpid
IAC x1.cp x1.cn dc 0 ac 1

.control
* The noise run finds no operating point of its own with the supply at zero, so one is
* solved first with a raised gmin and reused.
option gmin=1e-9
op
ac lin 2000 1e9 200e9
let z2 = mag(v(x1.cp)-v(x1.cn))^2
let zint = mean(z2)*199e9
noise v(x1.cp,x1.cn) VSUP lin 2000 1e9 200e9
setplot noise2
let vnoise = onoise_total
let density = vnoise^2/ac1.zint
let sigma = sqrt(density/2e-12)
let uv = vnoise*1e6
let ua = sigma*1e6
echo "tank_noise_uv = $&uv"
echo "noise_sigma_ua = $&ua"
.endc
.end
