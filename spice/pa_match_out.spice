* pa_match_out: choke, H2 traps and output match, lumped, Q = 10 at 2.44 GHz, traps at 4.88 GHz (testbench fixture)

.subckt pa_match_out drain vdd out vss

* choke: 52 ohm at 2.44 GHz
* Larger than the 2.2 nH that CD alone needed, so less RF current circulates in it. Its 5.2 ohm
* also carries the stack current and sets the drain about 45 mV lower at P1dB than 2.2 nH did,
* which is part of M3's margin at ss_cold with 1.98 V.
LCH vdd nch 3.4n
RCH nch drain 5.213

* drain shunt, lowers the harmonic peaks on M3
* A pure C keeps the drain low at 4f0 and 5f0, where the trap is inductive. With the trap
* alone M3's peak at ss_cold with 1.98 V went far over the stress limit.
CD drain ncd 0.507p
RCD ncd vss 12.87

* drain trap, series resonant at 4.93 GHz, Q = 10 at 4.88 GHz
* 0.49 pF at 2.44 GHz, resonated by the choke with CD and the stack's output capacitance
LT drain nlt 2.853n
RLT nlt nct 8.748
CT nct nctr 0.366p
RCT nctr vss 8.911

* DC block and series L
* 100 pF leaves 0.07 ohm in the series path, where 10 pF left 0.65 ohm and needed more LS
CDC drain ndc 100p
RDC ndc nls 0.06523
LS nls nrs 1.52n
RLS nrs out 2.330

* load trap, series resonant at 4.92 GHz, Q = 10 at 4.88 GHz
* 0.57 pF at 2.44 GHz, the match's shunt C at the load. It sets the load line at the drain
* about 13% above that of the former 2.2 nH match.
LO out nlo 2.456n
RLO nlo nco 7.531
CO nco ncor 0.427p
RCO ncor vss 7.638

.ends pa_match_out
