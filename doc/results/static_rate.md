# Static divider rates

The highest rate is 89.53 GHz at typ_3p30V_27C and 65.05 GHz at slow_3p135V_125C.

| corner | swing of Y (mV) | supply (mA) | A falling to output (ps) | lowest rate | highest rate | smallest output peak at the highest rate (mV) |
|---|---|---|---|---|---|---|
| typ_3p30V_27C | 270.8 | 22.75 | 18.6 | 0.31 GHz | 89.53 GHz | 92.2 |
| slow_3p135V_125C | 273.0 | 20.95 | 25.1 | 0.52 GHz | 65.05 GHz | 97.3 |

The sweep ran at commit 2a85c1b. A rate passes when exactly 32 rising edges of Y - Y_N (+50 mV after -50 mV) fall in 64 input cycles after 16 of settling, with a 400 mV peak-to-peak sine at A. The grid runs from 0.125 to 128 GHz in 11 points, and each boundary is bisected to 1 %. Swing, supply current and delay are read at 10 GHz.

Each figure beside a second one at 10 GHz: the swing against the slave's tail current at the operating point times its extracted load, the mean supply current against the operating point's, the delay at the first falling crossing of A in the window against ngspice's own measure of it, and the largest output peak against ngspice's maximum over the window.

| corner | swing, Itail x RL (mV) | supply, operating point (mA) | first delay, ngspice (ps) | largest peak, ngspice (mV) |
|---|---|---|---|---|
| typ_3p30V_27C | 270.8, 278.7 | 22.75, 22.75 | 18.83, 18.83 | 284.5, 284.5 |
| slow_3p135V_125C | 273.0, 297.2 | 20.95, 20.94 | 25.37, 25.37 | 288.1, 288.1 |

![edge-count error against rate](static_rate.png)

This page and static_rate.png are generated from the stored runs by the command below.

```
python3 -m study.rate --render build/study/rate/static_rate.json
```
