# Sense pairs of dice_latch (--cdl tests/cases/dice_latch.cdl, schematic strike search)

k = 10, Qcrit = 3.94 fC (char/qcrit.json (tuff_1)), 39.38 fC per struck node, paper Eq. 1 (tau1 = 3.0 ps, tau2 = 0.1 ps), tt, 1.8 V, 25 C, 5 fF on Q, observed 2 ns after the strike.

Nodes (5): X1 X2 X3 X4 Q. DICEs: DL (X1 X2 X3 X4).

Tried: 5 single nodes and 10 pairs x 8 scenarios = 120 strikes.

**Single-node upsets (0):** none


**Sense pairs (6, 6 of them without a single-upset node):**

| pair | stored Q | flips in (scenario[reasons]) |
|---|---|---|
| X1 X2 | 0 | H0o[dice:DL state:Q,X1,X2,X3,X4 Q] H0s[dice:DL state:Q,X1,X2,X3,X4 Q] |
| X1 X3 | 0,1 | H0o[dice:DL state:Q,X1,X2,X3,X4 Q] H0s[dice:DL state:Q,X1,X2,X3,X4 Q] H1o[dice:DL state:Q,X1,X2,X3,X4 Q] H1s[dice:DL state:Q,X1,X2,X3,X4 Q] |
| X1 X4 | 1 | H1o[dice:DL state:Q,X1,X2,X3,X4 Q] H1s[dice:DL state:Q,X1,X2,X3,X4 Q] |
| X2 X3 | 1 | H1o[dice:DL state:Q,X1,X2,X3,X4 Q] H1s[dice:DL state:Q,X1,X2,X3,X4 Q] |
| X2 X4 | 0,1 | H0o[dice:DL state:Q,X1,X2,X3,X4 Q] L0o[Q] H0s[dice:DL state:Q,X1,X2,X3,X4 Q] H1o[dice:DL state:Q,X1,X2,X3,X4 Q] H1s[dice:DL state:Q,X1,X2,X3,X4 Q] L1s[Q] |
| X3 X4 | 0 | H0o[dice:DL state:Q,X1,X2,X3,X4 Q] H0s[dice:DL state:Q,X1,X2,X3,X4 Q] |

Reasons: `dice:NAME` the DICE holding the struck nodes ends flipped; `state:n,..` nodes that do not return; `Q` the output crosses VDD/2.

Scenarios:

| scenario | state |
|---|---|
| H0o | CLK=1 (master hold) Q=0 D=!Q |
| L0o | CLK=0 (slave hold) Q=0 D=!Q |
| H0s | CLK=1 (master hold) Q=0 D=Q |
| L0s | CLK=0 (slave hold) Q=0 D=Q |
| H1o | CLK=1 (master hold) Q=1 D=!Q |
| L1o | CLK=0 (slave hold) Q=1 D=!Q |
| H1s | CLK=1 (master hold) Q=1 D=Q |
| L1s | CLK=0 (slave hold) Q=1 D=Q |

Pairs-file body:

```
# keep-apart list of dice_latch: node pairs whose double upset (10 x Qcrit = 39.4 fC each)
# flips the cell in the schematic strike search (char/strike.py dice_latch --search)
X1 X2
X1 X3
X1 X4
X2 X3
X2 X4
X3 X4
```

Command: `python3 char/strike.py dice_latch --search --k 10 --cdl tests/cases/dice_latch.cdl`; run time 27 s on 7 processes.
