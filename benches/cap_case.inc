* cap_case.inc: the capacitive benches' conversion through the counter. A deck sets its sensor
* (fixture.inc's csens from CS to VSS, 10 pF, or csens = 0 after this file, or a short on CS)
* and .param tstop and tmax (the run's length and its largest time step), then includes this file;
* benches/cap_reading.py composes and runs the decks. The channel as in benches/top.sp: every node
* from 0 V (uic), the supplies ramping in 2 us, the logic (digital.inc, jujora_digital through
* d_cosim) with the bench's microcontroller, which writes CTRL with EN and MODE = 1 (its strap
* host_mode high; the channel's input select is then RREF's) at 3 us and starts a conversion on
* gate code 00 at 4 us: the counter waits 50 us after EN's rise and the mode's change, drops a
* period, counts CLK over whole OSC periods through the 25 us gate and ends with status ok, or
* no_osc after 2 ms without an OSC edge. The microcontroller reads STATUS, N_PER and N_CLK once
* the done interrupt is up; the deck prints n_per, n_clk and status.
VDDS vdd_s 0 PWL(0 0 2u {vdd})
RVDD vdd_s vdd 0.5
* on-chip decoupling of the analog supply (an estimate)
CVDD vdd 0 100p
VDDDS vddd_s 0 PWL(0 0 2u {vddd})
RVDDD vddd_s vddd 0.5
CVDDD vddd 0 100p
.include $ROOT/benches/fixture.inc
.include $ROOT/cir/channel.sp
.include $ROOT/benches/clock_digital.inc
.include $ROOT/benches/digital.inc
* the microcontroller's strap: CTRL.MODE = 1
VHM host_mode 0 {vddd}
* breakpoints at most 9 ns apart through the logic's register writes and the channel's start
* (0 to 7 us: a pulse's four corners every 20 ns; with no pulse width ngspice sets none): d_cosim
* cannot step back, and a long time step that ngspice rejected across a logic event stopped the
* run (time reversal in the Icarus shim, then 'timestep too small'); past it the steps may grow
* to the deck's tmax
VGRID grid 0 PULSE(0 1m 0 5n 5n 1n 20n 350)
RGRID grid 0 1k
* done 0.2 us late (100 kOhm, 1 pF): the run stops once it passes 0.9 VDDD, after the counts are
* out and read_counts.inc's reading time (done + 50 ns); tstop bounds a run whose done never rises
RDONE cnt_done done_late 100k
CDONE done_late 0 1p
.csparam tstop_c={tstop}
.csparam tmax_c={tmax}
.csparam vstop_c={0.9 * vddd}
.save v(half) v(osc_d) v(cs) v(done_late)
.control
* ngspice's default reltol (1e-3), as the top bench: the reading is judged to +-5 % at tt
option reltol=1e-3
echo "cap_case: the conversion"
stop when v(done_late) > $&vstop_c
tran $&tmax_c $&tstop_c 0 $&tmax_c uic
let hd = v(half)[0]
echo "cap_case: reading the counts"
.include $ROOT/benches/read_counts.inc
print n_per n_clk status
.endc
