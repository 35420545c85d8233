# Internal energy of sa13_fa_mirror_x1 A->CO at typ: Liberty against an independent integration

Written by `python -m sa13.energycheck`. The independent value is VDD x (charge drawn from VDD over
the window, integrated in numpy from `wrdata` at a 1 ps step, minus the DC supply current of the
state the window ends in x its length), less C_load x VDD^2 for a rising output; the largest over
the arc's sensitising vectors, as in the table. Two window lengths: a correct leakage term makes
the energy independent of the window.

| slew (ns) | load (pF) | edge | old lib (pJ) | lib (pJ) | independent, short window (pJ) | independent, long window (pJ) | lib vs independent |
|---|---|---|---|---|---|---|---|
| 0.01 | 0.001 | rise | 0.017379 | 0.017531 | 0.017524 (1.54 ns) | 0.0175 (4.08 ns) | +0.2 % |
| 0.01 | 0.001 | fall | 0.03826 | 0.038463 | 0.038573 (1.54 ns) | 0.038862 (4.08 ns) | -1.0 % |
| 0.2 | 0.02 | rise | 0.017057 | 0.016978 | 0.016969 (2.30 ns) | 0.016986 (5.60 ns) | -0.0 % |
| 0.2 | 0.02 | fall | 0.038925 | 0.038869 | 0.038852 (2.30 ns) | 0.039039 (5.60 ns) | -0.4 % |
| 1.5 | 0.2 | rise | 0.019134 | 0.019141 | 0.019115 (9.50 ns) | 0.019129 (20.00 ns) | +0.1 % |
| 1.5 | 0.2 | fall | 0.041446 | 0.041463 | 0.041394 (9.50 ns) | 0.041489 (20.00 ns) | -0.1 % |
| 0.01 | 0.2 | rise | 0.0028528 | 0.018038 | 0.018016 (9.50 ns) | 0.017993 (20.00 ns) | +0.3 % |
| 0.01 | 0.2 | fall | 0.024495 | 0.039534 | 0.039666 (9.50 ns) | 0.039872 (20.00 ns) | -0.8 % |
