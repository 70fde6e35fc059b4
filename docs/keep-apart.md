# Keep-apart distance

`rules/hd272.toml`, `[keep_apart] distance = 2.0` (um): the smallest edge-to-edge distance allowed between any
source/drain diffusion of one node of a sense pair and any source/drain diffusion of the other node.

## Why a distance, and what it measures
A particle track deposits charge that diffusion collects over a few micrometres; two drains closer than that
can both collect enough to flip (charge sharing, the double-node upset the DUT-FF and DUR-FF are built
against). Only drains collect: the distance is measured between the source/drain diffusions of the two nodes
(`armorflop pairs` measures it from the layout alone: every diffusion tile connected to each labelled node),
not between gates, wires or contacts.

## Why 2.0 um
- The issue sets a floor of 2.0 um edge to edge.
- A figure reported in the field: a 5 um minimum separation of DICE sensitive nodes at 90 nm, and interleaving
  two DICEs to gain distance without area. SKY130 is a 130 nm process with the same 2.72 um row; a whole
  row-height separation is reached only across columns, so every extra micrometre costs width in every pair.
- 2.0 um is where the library starts; the value is one number in the rule table: raising it re-compacts every
  cell (`make`) and the area report shows the cost. A figure measured on SKY130 (heavy-ion or laser data for
  this kit) would replace it; none is in the kit.

## How the cells meet it
- Each pair listed in `pairs/NAME.pairs` (and each `sense` line of the source) becomes distance edges in the
  compactor: for every diffusion of one node and every diffusion of the other, x-distance >= sqrt(d^2 - dy^2)
  where dy is their vertical gap. A pair that shares a device or a column cannot be met and is reported.
- The sources place the sticks so that the pairs are far apart by construction: the two DICEs of a latch are
  interleaved, so that between two nodes of one DICE stand the nodes of the other; the compactor then only
  adds width where the interleaving alone falls short.
- `make test` runs `armorflop pairs` on every cell, and a damaged copy (the columns between a pair squeezed out)
  must fail it.
