* pa_match_out: choke and output match, lumped, Q = 10 at 2.44 GHz (testbench fixture)

.subckt pa_match_out drain vdd out vss

* choke, the match's shunt element: 34 ohm at 2.44 GHz
LCH vdd nch 2.2n
RCH nch drain 3.373

* drain shunt, lowers the harmonic peaks on M3
CD drain ncd 0.5p
RCD ncd vss 13.045

* DC block and series L
CDC drain ndc 10p
RDC ndc nls 0.652
LS nls nrs 0.85n
RLS nrs out 1.303

* shunt C at the load: 40 ohm at the drain
CP out ncp 1.154p
RCP ncp vss 5.654

.ends pa_match_out
