top: the whole channel converts the 10 kOhm sensor, its logic acting through d_cosim
* The channel as transistors (fixture.inc: mux, V2I, mirror, core, bias, level shifters; sensors
* of 1 k, 10 k, 100 k and 1 M on IN0..IN3 with 20 pF at each pad; VREF, VH, VL through 10 kOhm,
* VCM through 1 kOhm with 1 nF) and its logic (digital.inc: rtl/jujora_digital.sv, the APB3
* registers above the counter, in Icarus), which a microcontroller drives over APB
* (tb/jujora_top_host.sv, the bench's, with fixed write times).
* The supplies ramp up from 0 V in 2 us (every node starts at 0 V, uic: the operating point of the
* whole channel with EN low did not converge at ss_cold). The microcontroller enables the done
* interrupt at 2 us, writes CTRL at 3 us (EN high, IN1 = 10 kOhm requested: the registers drive
* the channel's EN, and the counter's held SEL its select, at VDDD through 1 kOhm with 5 ns edges)
* and starts a conversion at 4 us on the bench gate code 00. The counter waits 50 us after the
* last SEL change or EN rise, drops one period and counts CLK over whole OSC periods through the
* 25 us gate; it takes a digital 10 MHz clock (benches/clock_digital.inc). On the done interrupt
* the microcontroller reads STATUS, N_PER and N_CLK over APB and shows them on the nodes that
* read_counts.inc reads; measure.py reading prints r_err_pct, the resistance read as
* n_clk x 100 ns / (n_per x 0.5 ns/Ohm) against 10 kOhm, untrimmed, and fails on a status other
* than ok.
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
* breakpoints at most 9 ns apart through the logic's register writes and the channel's start (0 to
* 7 us), as in benches/cap_case.inc: d_cosim cannot step back, and a step that ngspice rejected
* across EN's first rise stopped the run at ff_hot ('timestep too small' at 3.401 us)
VGRID grid 0 PULSE(0 1m 0 5n 5n 1n 20n 350)
RGRID grid 0 1k
.save v(half) v(osc_d)
.control
* ngspice's default reltol (1e-3) in place of the configuration's 1e-4: the reading is judged to
* +-5 % and one CLK of about 260 is 0.4 %, and it halves the run (24026 time points in 2.6 minutes
* at tt against 45875 in 4.8 with 1e-4; scratch runs of this deck)
option reltol=1e-3
tran 20n 112u 0 20n uic
let hd = v(half)[0]
.include $ROOT/benches/read_counts.inc
print n_per n_clk status
echo "n_per $&n_per" > counts.txt
echo "n_clk $&n_clk" >> counts.txt
echo "status $&status" >> counts.txt
echo "r_ohm 10000" >> counts.txt
.endc
.end
