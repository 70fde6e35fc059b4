# Sense pairs of tuff_1 (cdl/tuff_1.cdl, schematic strike search)

k = 10, Qcrit = 3.94 fC (char/qcrit.json (tuff_1)), 39.38 fC per struck node, paper Eq. 1 (tau1 = 3.0 ps, tau2 = 0.1 ps), tt, 1.8 V, 25 C, 5 fF on Q, observed 2 ns after the strike.

Nodes (5): m mb s sb Q. DICEs: none.

Tried: 5 single nodes and 10 pairs x 8 scenarios = 120 strikes.

**Single-node upsets (4):** m, mb, s, sb

- `m`: H0o[state:Q,m,mb,s,sb Q] H0s[state:Q,m,mb,s,sb Q]
- `mb`: H0o[state:Q,m,mb,s,sb Q] H0s[state:Q,m,mb,s,sb Q] H1o[state:Q,m,mb,s,sb Q] H1s[state:Q,m,mb,s,sb Q]
- `s`: L0o[state:Q,s,sb Q]
- `sb`: H0o[Q] L0o[state:Q,s,sb Q] H0s[Q] L0s[state:Q,s,sb Q] H1o[Q] L1o[state:Q,s,sb Q] H1s[Q] L1s[state:Q,s,sb Q]

**Sense pairs (9, 0 of them without a single-upset node):**

| pair | stored Q | flips in (scenario[reasons]) |
|---|---|---|
| m mb | 0,1 | H0o[state:Q,m,mb,s,sb Q] H0s[state:Q,m,mb,s,sb Q] H1o[state:Q,m,mb,s,sb Q] H1s[state:Q,m,mb,s,sb Q] |
| m s | 0 | H0o[state:Q,m,mb,s,sb Q] L0o[state:Q,s,sb Q] H0s[state:Q,m,mb,s,sb Q] |
| m sb | 0,1 | H0o[state:Q,m,mb,s,sb Q] L0o[state:Q,s,sb Q] H0s[state:Q,m,mb,s,sb Q] L0s[state:Q,s,sb Q] H1o[Q] L1o[state:Q,s,sb Q] H1s[Q] L1s[state:Q,s,sb Q] |
| m Q | 0 | H0o[state:Q,m,mb,s,sb] H0s[state:Q,m,mb,s,sb] |
| mb s | 0,1 | H0o[state:Q,m,mb,s,sb Q] L0o[state:Q,s,sb Q] H0s[state:Q,m,mb,s,sb Q] H1o[state:Q,m,mb,s,sb Q] H1s[state:Q,m,mb,s,sb Q] |
| mb sb | 0,1 | H0o[state:Q,m,mb,s,sb Q] L0o[state:Q,s,sb Q] H0s[state:Q,m,mb,s,sb Q] L0s[state:Q,s,sb Q] H1o[state:Q,m,mb,s,sb Q] L1o[state:Q,s,sb Q] H1s[state:Q,m,mb,s,sb Q] L1s[state:Q,s,sb Q] |
| mb Q | 0,1 | H0o[state:Q,m,mb,s,sb] H0s[state:Q,m,mb,s,sb] H1o[state:Q,m,mb,s,sb] H1s[state:Q,m,mb,s,sb] |
| s sb | 0,1 | H0o[Q] L0o[state:Q,s,sb Q] H0s[Q] L0s[state:Q,s,sb Q] H1o[Q] L1o[state:Q,s,sb Q] H1s[Q] L1s[state:Q,s,sb Q] |
| sb Q | 0,1 | L0o[state:Q,s,sb] L0s[state:Q,s,sb] L1o[state:Q,s,sb] L1s[state:Q,s,sb] |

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
# keep-apart list of tuff_1: node pairs whose double upset (10 x Qcrit = 39.4 fC each)
# flips the cell in the schematic strike search (char/strike.py tuff_1 --search)
# nodes that flip alone (not hardened): m mb s sb
m mb   # flips alone: m mb
m s   # flips alone: m s
m sb   # flips alone: m sb
m Q   # flips alone: m
mb s   # flips alone: mb s
mb sb   # flips alone: mb sb
mb Q   # flips alone: mb
s sb   # flips alone: s sb
sb Q   # flips alone: sb
```

Command: `python3 char/strike.py tuff_1 --search --k 10`; run time 30 s on 7 processes.
