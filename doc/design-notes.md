# Design notes

Each design failure met while building the channel, with its cause and its fix. Figures are
schematic figures from the runs named; "scratch run" means a deck of one block run by hand at one
corner while designing, not a bench of the sign-off.

## Mirror

**A fixed cascode bias could not serve three decades of current.** The plan's mirror took cascode
gate voltages VCP and VCN from the bias block. Set for 20 uA a unit (VDD - VCP = Vsg(cascode) +
0.25 V), the input cascode of a low-voltage-cascode mirror falls into triode at 20 nA a unit, and
the input and output mirror devices then sit 0.17 V apart in source-drain voltage (scratch run,
tt): a ratio error that changes with the sensor current, which is a bow the trim cannot take out.
A self-cascode with the cascode gates on the mirror gates left the NMOS mirror devices at 16 to
45 mV of Vds and the sink ratio 6 to 20 % off (scratch run, tt). Fix: every copy is a unit of a
mirror device and a cascode in series, the input units diode-connected on both, so that each output
mirror device sees Vsd = Vsg at every current. Ratio within 10 ppm of 1 from 20 nA to 20 uA a unit
(scratch run, tt); the mirror needs no cascode bias, and the ports VCP and VCN were taken out of the
mirror and the bias block.

**The mirror leaked into its outputs at ff_hot.** With the PMOS cascodes' n-well at VDD, the output
cascode's drain junction and gate-induced drain leakage (2.5 V across it at the output, 0.5 V at
the input) added 0.13 nA to ISRC and 0.49 nA to ISNK at 20 nA a unit: a bow of 1.5 % at ff_hot in
the `mirror` bench, several times the whole leakage budget once referred to the input. Fix: each
PMOS cascode in an n-well of its own tied to its source, and the NMOS cascode cut from 100 um to
20 um: 1 pA and 40 pA (scratch run, ff_hot), bow 0.009 % at ff_hot (`mirror` bench). The same
change took about 0.3 V of body effect off the PMOS cascode and lifted DRAIN at ss_cold, 2.7 V,
200 uA from 0.72 V to about 1 V.

## Bias

**The beta multiplier ran at twice its current.** Sized by the weak-inversion formula
I = n Ut ln(K)/RS with an NMOS pair of W/L 5, the reference sat in strong inversion and gave about
11 uA a branch instead of 5 (scratch run, tt). Fix: W/L 40 for the pair and RS of 40 squares of
rppd: 5.2 uA at tt, 3.9 uA at ss_cold, 6.7 uA at ff_hot (scratch run with diode loads).
