* one_period.inc: .control lines, after a transient from cap_settled.inc's state: ta and tb are the
* first and second rising edges of OSC_D (at VDDD/2); the first ends the short partial period
* from the settled start, and per is the whole period between them. With fewer than two edges
* (a channel that does not oscillate) the measures fail, ta and tb keep 0, and per is 0: no period.
let th = v(half)[0]
let ta = 0
let tb = 0
meas tran ta when v(osc_d)=$&th rise=1
meas tran tb when v(osc_d)=$&th rise=2
let per = 0
if ta > 0
  if tb > ta
    let per = tb - ta
  end
end
