# Sense pairs of celem2cg_1 (cdl/celem2cg_1.cdl, schematic strike search)

k = 10, Qcrit = 3.94 fC (char/qcrit.json (tuff_1)), 39.38 fC per struck node, paper Eq. 1 (tau1 = 3.0 ps, tau2 = 0.1 ps), tt, 1.8 V, 25 C, 5 fF on Y, observed 2 ns after the strike.

Nodes (2): yb Y. DICEs: none.

Tried: 2 single nodes and 1 pairs x 6 scenarios = 18 strikes.

**Single-node upsets (2):** yb, Y

- `yb`: A0[state:Y,yb Q] B0[state:Y,yb Q] G0[state:Y,yb Q] A1[state:Y,yb Q] B1[state:Y,yb Q] G1[state:Y,yb Q]
- `Y`: A0[state:Y,yb] B0[state:Y,yb] G0[state:Y,yb] G1[state:Y,yb]

**Sense pairs (1, 0 of them without a single-upset node):**

| pair | stored Q | flips in (scenario[reasons]) |
|---|---|---|
| yb Y | 0,1 | A0[state:Y,yb] B0[state:Y,yb] G0[state:Y,yb] A1[state:Y,yb] B1[state:Y,yb] G1[state:Y,yb] |

Reasons: `dice:NAME` the DICE holding the struck nodes ends flipped; `state:n,..` nodes that do not return; `Q` the output crosses VDD/2.

Scenarios:

| scenario | state |
|---|---|
| A0 | Y=0 A=!Y B=Y |
| B0 | Y=0 A=Y B=!Y |
| G0 | Y=0 CLK=0 A=B=!Y |
| A1 | Y=1 A=!Y B=Y |
| B1 | Y=1 A=Y B=!Y |
| G1 | Y=1 CLK=0 A=B=!Y |

Pairs-file body:

```
# keep-apart list of celem2cg_1: node pairs whose double upset (10 x Qcrit = 39.4 fC each)
# flips the cell in the schematic strike search (char/strike.py celem2cg_1 --search)
# nodes that flip alone (not hardened): yb Y
yb Y   # flips alone: yb Y
```

Command: `python3 char/strike.py celem2cg_1 --search --k 10`; run time 10 s on 1 processes.
