# Sense pairs of rhff_dur_1 (cdl/rhff_dur_1.cdl, schematic strike search)

k = 10, Qcrit = 3.94 fC (char/qcrit.json (tuff_1)), 39.38 fC per struck node, paper Eq. 1 (tau1 = 3.0 ps, tau2 = 0.1 ps), tt, 1.8 V, 25 C, 5 fF on Q, observed 2 ns after the strike.

Nodes (18): I1b2 I1 I2b1 I2 I1b1 I3b1 I3 I2b2 I3b2 Q I4 I5b1 I5 I4b1 I6b1 I6 I5b2 I6b2. DICEs: A1 (I1b2 I1 I2b1 I2), B1 (I1b1 I1 I3b1 I3), C1 (I2b2 I2 I3b2 I3), A2 (Q I4 I5b1 I5), B2 (I4b1 I4 I6b1 I6), C2 (I5b2 I5 I6b2 I6).

Tried: 18 single nodes and 153 pairs x 8 scenarios = 1368 strikes.

**Single-node upsets (0):** none


**Sense pairs (13, 13 of them without a single-upset node):**

| pair | stored Q | flips in (scenario[reasons]) |
|---|---|---|
| I1b2 I1 | 1 | H1o[dice:A1 state:I1,I1b2,I2,I2b1,I5b1,Q Q] H1s[dice:A1 state:I1,I1b2,I2,I2b1,I5b1,Q Q] |
| I1 I2 | 1 | H1o[dice:A1 state:I1,I1b2,I2,I2b1,I5b1,Q Q] H1s[dice:A1 state:I1,I1b2,I2,I2b1,I5b1,Q Q] |
| I1 I1b1 | 1 | H1o[dice:B1 state:I1,I1b1,I3,I3b1,I4b1,I6b1] H1s[dice:B1 state:I1,I1b1,I3,I3b1,I4b1,I6b1] |
| I1 I3 | 1 | H1o[dice:B1 state:I1,I1b1,I3,I3b1,I4b1,I6b1] H1s[dice:B1 state:I1,I1b1,I3,I3b1,I4b1,I6b1] |
| I2b1 I2 | 1 | H1o[dice:A1 state:I1,I1b2,I2,I2b1,I5b1,Q Q] H1s[dice:A1 state:I1,I1b2,I2,I2b1,I5b1,Q Q] |
| I2 I3 | 1 | H1o[dice:C1 state:I2,I2b2,I3,I3b2,I5b2,I6b2] H1s[dice:C1 state:I2,I2b2,I3,I3b2,I5b2,I6b2] |
| I2 I2b2 | 1 | H1o[dice:C1 state:I2,I2b2,I3,I3b2,I5b2,I6b2] H1s[dice:C1 state:I2,I2b2,I3,I3b2,I5b2,I6b2] |
| I3b1 I3 | 1 | H1o[dice:B1 state:I1,I1b1,I3,I3b1,I4b1,I6b1] H1s[dice:B1 state:I1,I1b1,I3,I3b1,I4b1,I6b1] |
| I3 I3b2 | 1 | H1o[dice:C1 state:I2,I2b2,I3,I3b2,I5b2,I6b2] H1s[dice:C1 state:I2,I2b2,I3,I3b2,I5b2,I6b2] |
| Q I5b1 | 0 | L0o[dice:A2 state:I4,I5,I5b1,Q] L0s[dice:A2 state:I4,I5,I5b1,Q] |
| Q I5b2 | 0 | L0o[state:I5,I5b2,I6,I6b2] L0s[state:I5,I5b2,I6,I6b2] |
| I4b1 I6b1 | 0 | L0o[dice:B2 state:I4,I4b1,I6,I6b1] L0s[dice:B2 state:I4,I4b1,I6,I6b1] |
| I5b2 I6b2 | 0 | L0o[dice:C2 state:I5,I5b2,I6,I6b2] L0s[dice:C2 state:I5,I5b2,I6,I6b2] |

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
# keep-apart list of rhff_dur_1: node pairs whose double upset (10 x Qcrit = 39.4 fC each)
# flips the cell in the schematic strike search (char/strike.py rhff_dur_1 --search)
I1b2 I1
I1 I2
I1 I1b1
I1 I3
I2b1 I2
I2 I3
I2 I2b2
I3b1 I3
I3 I3b2
Q I5b1
Q I5b2
I4b1 I6b1
I5b2 I6b2
```

Command: `python3 char/strike.py rhff_dur_1 --search --k 10`; run time 288 s on 8 processes.
