# ph_divider_static under two extractions

At typ_3p30V_27C the highest rate is 91.99 GHz with the klayout-pex netlist and 89.53 GHz with the signoff netlist (+2.7 %).

| figure | signoff | klayout-pex | difference |
|---|---|---|---|
| RL, VCC to SQ (ohm) | 104.271 | 100.160 | -3.9 % |
| of which the rppd device (ohm) | 100.160 | 100.160 | +0.0 % |
| of which wiring in series (ohm) | 4.111 | 0.000 | -100.0 % |
| capacitance on SQ (fF) | 13.538 | 12.365 | -8.7 % |
| highest rate (GHz) | 89.53 | 91.99 | +2.7 % |

Both sweeps ran at commit 2a85c1b, and RL and the capacitance were measured at commit 71721d0. The signoff netlist is Magic's RC extraction that `signoff extract` writes. The klayout-pex netlist comes from its 2.5D engine in capacitance mode, because its resistance pass has no model of the npn13G2 emitter window, so it holds no wiring resistance. SQ, the slave's Q output, is the base of the output follower into Y (named sq and _55 in the two netlists). Each rppd is simulated alone at 0.1 V under the header of signoff's sim run that the sweep used. The highest rate is the rate sweep's upper boundary, bisected to 1 %, with the klayout-pex netlist swapped in for the divider and everything else unchanged.

This page is generated from the stored sweeps and its own runs of each rppd by the command below.

```
python3 -m study.extractions
```
