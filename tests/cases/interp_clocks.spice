* Interpolator clock shape
.param ratio=1.8 gmin=100u code=0
.param span_lo={atan(1/ratio)} span_hi={atan(ratio)}
.param phi={span_lo + code*(span_hi-span_lo)/15}
.param weight_a={gmin*sqrt(ratio/tan(phi))} weight_b={gmin*sqrt(ratio*tan(phi))}

* clocks: 0 sine, 1 square, 2 trapezoid with linear edges of 'edge' from -amp to +amp
.param clock=0 edge=10n freq=25meg amp=0.2
.param slope={1/(2*freq*edge)}
.func trapezoid(t) {max(-1, min(1, slope*2/pi*asin(sin(2*pi*freq*t))))}

* cells: 0 linear, 1 square-law pair that steers its whole tail at vsw
* The pair gives i = gm*vsw/sqrt(2) * x*sqrt(2 - x^2) with x = v/vsw clipped to +-1,
* which has slope gm at zero and a flat top past vsw.
.param pair=0 vsw=0.2
.func steer(x) {min(max(x, -1), 1)*sqrt(2 - min(max(x, -1), 1)**2)}
.func cell(v) {pair > 0.5 ? vsw/sqrt(2)*steer(v/vsw) : v}

* Gm mismatch of each cell, drawn again at every reset unless the seed is set first
* A bare agauss() parameter is drawn again at every use, so the cells and the probe
* take gain_a and gain_b, which are drawn once per reset.
.param sigma=0
.param mismatch_a=agauss(0, sigma, 1) mismatch_b=agauss(0, sigma, 1)
.param gain_a={1 + mismatch_a} gain_b={1 + mismatch_b}

* quadrature clocks, Q lagging I by 90 degrees
Bi I 0 V = clock > 1.5 ? amp*trapezoid(time) : clock > 0.5 ? amp*tanh(1e3*sin(2*pi*freq*time)) : amp*sin(2*pi*freq*time)
Bq Q 0 V = clock > 1.5 ? amp*trapezoid(time - 0.25/freq) : clock > 0.5 ? -amp*tanh(1e3*cos(2*pi*freq*time)) : -amp*cos(2*pi*freq*time)

* two ideal cells into one shared 0.32 ns load
Ba 0 OUT I = weight_a*gain_a*cell(v(I))
Bb 0 OUT I = weight_b*gain_b*cell(v(Q))
Rload OUT 0 1k
Cload OUT 0 0.32p

* read the drawn mismatch back from a dummy resistor
Rdraw PROBE 0 {gain_a}

.control
set step=20p hold=0 seed=1
let phase = vector(16)
let drawn = vector(16)
setseed $seed
let n = 0
while n < 16
  alterparam code = $&n
  if $hold
    setseed $seed
  end
  reset
  tran $step 200n 120n $step
  meas tran crossing when v(out)=0 rise=1 from=120n
  let phase[n] = (crossing - 120n) * 25meg * 360
  let mismatch = @rdraw[resistance] - 1
  let drawn[n] = mismatch
  let shown = phase[n]
  echo code $&n phase $&shown mismatch_a $&mismatch
  let n = n + 1
end

* steps between codes
let steps = phase[1,15] - phase[0,14]
let step_mean_deg = mean(steps)
let step_largest_deg = vecmax(steps)
let step_least_deg = vecmin(steps)
let step_ratio = step_largest_deg / step_mean_deg
let span_deg = phase[15] - phase[0]
let dnl_largest = vecmax(abs(steps / step_mean_deg - 1))
let monotonic = step_least_deg gt 0
let mismatch_spread = vecmax(drawn) - vecmin(drawn)
let mismatch_largest = vecmax(abs(drawn))
echo step_mean_deg = $&step_mean_deg
echo step_largest_deg = $&step_largest_deg
echo step_least_deg = $&step_least_deg
echo step_ratio = $&step_ratio
echo span_deg = $&span_deg
echo dnl_largest = $&dnl_largest
echo monotonic = $&monotonic
echo mismatch_spread = $&mismatch_spread
echo mismatch_largest = $&mismatch_largest
.endc
.end
