* one_period.inc: .control lines, after a transient from cap_settled.inc's state: ta and tb are the
* first and second rising edges of OSC_D (at VDDD/2); the first ends the short partial period
* from the settled start, and per is the whole period between them.
let th = v(half)[0]
meas tran ta when v(osc_d)=$&th rise=1
meas tran tb when v(osc_d)=$&th rise=2
let per = tb - ta
