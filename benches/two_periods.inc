* two_periods.inc: .control lines, after a transient from settled.inc's state: ta and tb are the
* first and third rising edges of OSC_D (at VDDD/2), so the first partial period is dropped and
* per is the mean of two whole periods.
let th = v(half)[0]
meas tran ta when v(osc_d)=$&th rise=1
meas tran tb when v(osc_d)=$&th rise=3
let per = (tb - ta) / 2
