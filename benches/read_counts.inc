* read_counts.inc: .control lines that read the counter's outputs (counter.inc) once done is high:
* n_per and n_clk as the sum of their bits (v > VDDD/2) times 2^k, and the status code. Included
* inside a deck's .control after its transient; needs the vector hd = VDDD/2.
meas tran t_done when v(cnt_done)=$&hd rise=1
let t_read = t_done + 50n
let n_per = 0
let n_clk = 0
let w = 1
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  meas tran vb find v(cnt_np$b) at=$&t_read
  let n_per = n_per + w * (vb gt hd)
  let w = 2 * w
end
let w = 1
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  meas tran vb find v(cnt_nc$b) at=$&t_read
  let n_clk = n_clk + w * (vb gt hd)
  let w = 2 * w
end
meas tran vs1 find v(cnt_status1) at=$&t_read
meas tran vs0 find v(cnt_status0) at=$&t_read
let status = 2 * (vs1 gt hd) + (vs0 gt hd)
