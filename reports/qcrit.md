# Qcrit of tuff_1 (schematic, tt, 1.8 V, 25 C, 5 fF on the output)

**Qcrit = 3.94 fC** (node `mb` holding 1, scenario H0s). Machine-readable: `char/qcrit.json` (`qcrit_fC`), read by `char/strike.py NAME --search` (k x Qcrit per struck node).

Strike current: paper Eq. 1, I(t) = Qinj/(tau1 - tau2) (exp(-t/tau1) - exp(-t/tau2)), tau1 = 3.0 ps, tau2 = 0.1 ps, pushing the node away from its value. Upset = the cell does not return to its state (a storage node or the output ends > VDD/2 away from the run without strike, 2 ns later). Bisection to 1 % for each node in each scenario; per node and stored value the minimum over the scenarios, which is reached in the hold phase of the node's latch (H = CLK 1: master holds; L = CLK 0: slave holds; o/s = D opposite to / same as the stored value).

| node | stored value | Qupset (fC) | scenario |
|---|---|---|---|
| m | 0 | 7.94 | H0s |
| m | 1 | > 200 | - |
| mb | 0 | 4.72 | H1o |
| mb | 1 | 3.94 | H0s |
| s | 0 | 26.00 | L0o |
| s | 1 | > 200 | - |
| sb | 0 | 6.31 | L1s |
| sb | 1 | 5.72 | L0o |
| Q | 0 | > 200 | - |
| Q | 1 | > 200 | - |

`> 200`: no upset up to 200 fC (the node is restored by a strong driver; the output Q only shows a transient).

Command: `python3 char/strike.py tuff_1 --qcrit --write` (47 s on 8 processes)
