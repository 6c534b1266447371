# Static and HLO divider rates

Written by `make study`. The static divider's sweep ran at commit b1417b8, and the HLO divider's at commit b1417b8, both on the same ph_ecl_clock_buffer and with the same edge count: exactly 32 rising edges of Y - Y_N (+50 mV after -50 mV) in 64 input cycles after 16 of settling, a 400 mV peak-to-peak sine at A, each boundary bisected to 1 %. Swing, core current and delay are read at 10 GHz. The core current is the emitter current of both read tails and, in the HLO divider, of both sinks at the operating point. The gain column is the highest rate per mA of core current over the static divider's at that corner, which sets both dividers to equal core current on the assumption that the rate scales with it.

The reference letter's static divider used transistors of the clock pair's size throughout, while its HLO divider had read and latch pairs of half that size. Here the read and latch pairs of both latches are sized alike (Nx = 1), so the comparison holds the sizing fixed.

| divider | corner | Ilatch / Iread | swing of Y (mV) | core current (mA) | A falling to output (ps) | lowest rate | highest rate | gain at equal core current |
|---|---|---|---|---|---|---|---|---|
| static | typ_3p30V_27C | 1.00 | 270.8 | 5.57 | 18.6 | 0.3088 GHz | 89.53 GHz |  |
| HLO, code 12 | typ_3p30V_27C | 1.00 | 279.0 | 11.24 | 22.2 | below 1 GHz (the grid's end) | 74.08 GHz | 0.41 |
| HLO, code 6 | typ_3p30V_27C | 0.50 | 172.0 | 8.58 | 20.6 | below 1 GHz (the grid's end) | 83 GHz | 0.60 |
| HLO, code 4 | typ_3p30V_27C | 0.33 | 125.9 | 7.60 | 19.4 | below 1 GHz (the grid's end) | 71.71 GHz | 0.59 |
| static | slow_3p135V_125C | 1.00 | 273.0 | 5.54 | 25.1 | 0.5165 GHz | 65.05 GHz |  |
| HLO, code 12 | slow_3p135V_125C | 1.00 | 266.8 | 10.98 | 29.4 | below 1 GHz (the grid's end) | 55 GHz | 0.43 |
| HLO, code 6 | slow_3p135V_125C | 0.50 | 115.8 | 8.46 | 26.7 | 1.022 GHz | 55.59 GHz | 0.56 |
| HLO, code 4 | slow_3p135V_125C | 0.33 | 91.1 | 7.52 | 14.2 | none from 1 to 128 GHz (the grid's ends) | none from 1 to 128 GHz (the grid's ends) | none |

The hold edge of the extracted HLO latch from bench hold at commit 867fbbf, bisected with the clock held in the latch phase after the opposite state was held for 20 ns, against the bound VT / RL, the ideal pair's 2 VT / RL and the degenerated pair's 2 VT / (RL - RE):

| corner | hold edge (mA) | VT / RL (mA) | 2 VT / RL (mA) | 2 VT / (RL - RE) (mA) | edge over 2 VT / (RL - RE) |
|---|---|---|---|---|---|
| typ_3p30V_27C | 1.064 | 0.259 | 0.519 | 0.726 | 1.46 |
| slow_3p135V_125C | 1.392 | 0.319 | 0.638 | 0.910 | 1.53 |
| fast_3p465V_m40C | 0.842 | 0.217 | 0.435 | 0.580 | 1.45 |

![highest rate against Ilatch / Iread](divider_rate.png)
