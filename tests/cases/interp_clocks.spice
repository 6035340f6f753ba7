* Interpolator clock shape
.param ratio=1.8 gmin=100u square=0 code=0
.param span_lo={atan(1/ratio)} span_hi={atan(ratio)}
.param phi={span_lo + code*(span_hi-span_lo)/15}
.param weight_a={gmin*sqrt(ratio/tan(phi))} weight_b={gmin*sqrt(ratio*tan(phi))}
.param freq=25meg amp=0.2

* quadrature clocks, sine or square
Bi I 0 V = square > 0.5 ? amp*tanh(1e3*sin(2*pi*freq*time)) : amp*sin(2*pi*freq*time)
Bq Q 0 V = square > 0.5 ? -amp*tanh(1e3*cos(2*pi*freq*time)) : -amp*cos(2*pi*freq*time)

* two ideal cells into one shared 0.32 ns load
Ga 0 OUT I 0 {weight_a}
Gb 0 OUT Q 0 {weight_b}
Rload OUT 0 1k
Cload OUT 0 0.32p

.control
let phase = vector(16)
let n = 0
while n < 16
  alterparam code = $&n
  reset
  tran 20p 200n 120n
  meas tran crossing when v(out)=0 rise=1 from=120n
  let phase[n] = (crossing - 120n) * 25meg * 360
  let n = n + 1
end

* steps between codes
let steps = phase[1,15] - phase[0,14]
let step_mean_deg = mean(steps)
let step_largest_deg = vecmax(steps)
let step_least_deg = vecmin(steps)
let step_ratio = step_largest_deg / step_mean_deg
let span_deg = phase[15] - phase[0]
echo step_mean_deg = $&step_mean_deg
echo step_largest_deg = $&step_largest_deg
echo step_least_deg = $&step_least_deg
echo step_ratio = $&step_ratio
echo span_deg = $&span_deg
.endc
.end
