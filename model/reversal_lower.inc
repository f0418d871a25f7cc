* reversal_lower.inc: .control lines of model/core_reversals.sp after a transient through the
* lower threshold (the ramp falling from above vtl, Q high): the k-th reversal's l, the summing
* node's step, the two slopes and the delays to CL and Q, as a line of reversals.txt (side 0).
  let hv = v(half)[0]
  * SUM against VCM in mV (meas keeps seven digits)
  let dsum = 1000 * (v(xdut.sum) - v(vcm))
  let p1 = vtl + 0.09
  let p2 = vtl + 0.03
  meas tran ta1 when v(xdut.ramp)=$&p1 fall=$k
  meas tran ta2 when v(xdut.ramp)=$&p2 fall=$k
  meas tran tb2 when v(xdut.ramp)=$&p2 rise=$k
  meas tran tb1 when v(xdut.ramp)=$&p1 rise=$k
  meas tran tc when v(xdut.cl)=$&hv fall=$k
  meas tran tq when v(xdut.q)=$&hv fall=$k
  meas tran suma find dsum at=ta2
  meas tran sumb find dsum at=tb2
  let sa = 0.06 / (ta2 - ta1)
  let sb = 0.06 / (tb1 - tb2)
  let t0 = ta2 + 0.03 / sa
  let t1 = tb2 - 0.03 / sb
  let l = t1 - t0
  let step = (suma - sumb) / 1000
  let tdc = tc - t0
  let tdq = tq - t0
  echo "0 $ii $&l $&step $&sa $&sb $&tdc $&tdq" >> reversals.txt
