* reversal_upper.inc: .control lines of model/core_reversals.sp after a transient through the
* upper threshold (the ramp rising from below vth, Q low): the k-th reversal's l, the summing
* node's step, the two slopes and the delays to CH and Q, as a line of reversals.txt (side 1).
  let hv = v(half)[0]
  * SUM against VCM in mV (meas keeps seven digits)
  let dsum = 1000 * (v(xdut.sum) - v(vcm))
  let p1 = vth - 0.09
  let p2 = vth - 0.03
  meas tran ta1 when v(xdut.ramp)=$&p1 rise=$k
  meas tran ta2 when v(xdut.ramp)=$&p2 rise=$k
  meas tran tb2 when v(xdut.ramp)=$&p2 fall=$k
  meas tran tb1 when v(xdut.ramp)=$&p1 fall=$k
  meas tran tc when v(xdut.ch)=$&hv rise=$k
  meas tran tq when v(xdut.q)=$&hv rise=$k
  meas tran suma find dsum at=ta2
  meas tran sumb find dsum at=tb2
  let sa = 0.06 / (ta2 - ta1)
  let sb = 0.06 / (tb1 - tb2)
  let t0 = ta2 + 0.03 / sa
  let t1 = tb2 - 0.03 / sb
  let l = t1 - t0
  let step = (sumb - suma) / 1000
  let tdc = tc - t0
  let tdq = tq - t0
  echo "1 $ii $&l $&step $&sa $&sb $&tdc $&tdq" >> reversals.txt
