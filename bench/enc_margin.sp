* enc_margin: decision margin and wrong outputs of dr_enc_1
* ----------------------------------------------------------------------------
* enc_margin.sp    decision margin of dr_enc_1 (signoff bench)
* ----------------------------------------------------------------------------
* CLK has a 4 ns period and 50 ps edges, rises through 50% at 2 + 4k ns
* and stays high for 2 ns.  Instance 1 finds trip_v, the lowest high
* level of A at which Y still rises (A is 0 in the first evaluation and
* rises 0.5 ns before the second rising edge), by a 9-step bisection;
* margin_v = vdd - trip_v.
* Instance 2 runs A = 0 0 1 1 0 0 1 0 1 1 0 at full swing, each value set
* 0.5 ns before its rising edge, and wrong counts the evaluations whose
* output pair is not the value sampled 1.9 ns after the edge (the rail of
* the value above 0.9 vdd, the other below 0.1 vdd).

.param va_hi = {vdd}

vpwr vpwr 0 {vdd}
vclk clk  0 pulse(0 {vdd} 1.975n 50p 50p 1.95n 4n)

* trip search
va1  a1 0 pwl(0 0 5.475n 0 5.525n {va_hi})
x1   a1 clk 0 0 vpwr vpwr y1 yn1 dr_enc_1
cy1  y1  0 5f
cyn1 yn1 0 5f

* sequence at full swing
va2  a2 0 pwl(0 0 9.475n 0 9.525n {vdd} 17.475n {vdd} 17.525n 0
+             25.475n 0 25.525n {vdd} 29.475n {vdd} 29.525n 0
+             33.475n 0 33.525n {vdd} 41.475n {vdd} 41.525n 0)
x2   a2 clk 0 0 vpwr vpwr y2 yn2 dr_enc_1
cy2  y2  0 5f
cyn2 yn2 0 5f

.control
set num_threads = 1
* loop variables live in the const plot, so they are made before any run
let vsup = @vpwr[dc]
compose seq values 0 0 1 1 0 0 1 0 1 1 0

* bisection on the high level of A: Y must be up 1.9 ns after the edge
let lo = 0
let hi = vsup
let k = 0
while k < 9
  let mid = (lo + hi) / 2
  alterparam va_hi = $&mid
  reset
  tran 5p 8n
  meas tran yend find v(y1) at=7.9n
  if yend > vsup / 2
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let trip_v   = hi
let margin_v = vsup - hi
print trip_v
print margin_v

* sequence
alterparam va_hi = $&vsup
reset
tran 5p 46n
let wrong = 0
let k = 0
while k < 11
  let tk = 3.9e-9 + 4e-9 * k
  meas tran yv  find v(y2)  at=$&tk
  meas tran ynv find v(yn2) at=$&tk
  let good = 0
  if seq[k] > 0.5
    if yv > 0.9 * vsup
      if ynv < 0.1 * vsup
        let good = 1
      end
    end
  else
    if ynv > 0.9 * vsup
      if yv < 0.1 * vsup
        let good = 1
      end
    end
  end
  let wrong = wrong + 1 - good
  let k = k + 1
end

print wrong
.endc

.end
