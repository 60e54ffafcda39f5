# The routed dense block

The block of `make block BLOCK=dense`, four abr_fa_cmc_k4p5_k9p5 in a four-bit ripple-carry adder (README, Blocks).

| Routed dense block | Result |
|---|---|
| Pins without an access point (`#stdCellPinNoAp`) | 0 of 38 |
| Pin access errors | none |
| Detailed-routing violations | 3 (met1 spacing) after the first iteration, 0 at the end |
| Antenna violations | 0 |

Every mcon on a pin of the dense adders lies on a track crossing. The crossings are given in um from the cell's origin, and every instance is placed R0.

| Pin | Crossings of the pin rule | Crossings the router used |
|---|---|---|
| A | (0.23, 1.53), (0.23, 1.87), (0.69, 1.53), (0.69, 1.87) | (0.23, 1.87) on s_bit0, s_bit1 and s_bit3, (0.69, 1.53) on s_bit2 |
| B | (1.61, 3.91), (2.07, 3.91), (2.53, 3.91) | (1.61, 3.91) on s_bit0 and s_bit3, (2.53, 3.91) on s_bit1 and s_bit2 |
| CIN | (1.61, 4.25), (2.07, 4.25), (2.53, 4.25) | (1.15, 4.25) on every instance |
| COUT_N | (2.53, 1.19), (3.45, 1.19) | (3.45, 1.19) on s_bit0, (2.53, 1.19) on s_bit1 and s_bit3, (2.99, 1.19) on s_bit2 |
| SUM_N | (0.69, 3.91), (0.69, 4.25) | (0.69, 4.25) on s_bit0 and s_bit3, (0.69, 3.91) on s_bit1 and s_bit2 |

The router used two crossings that the pin rule leaves out, (1.15, 4.25) on CIN and (2.99, 1.19) on COUT_N. At each of them the mcon lies within 0.17 um of li1 obstructions that touch the pin, which are therefore the rest of the pin's own net. The router placed its via there and its last iteration found no violation, so beside an obstruction that touches the pin the pin rule is stricter than the router.

| Run | Two cores (`taskset -c 0,1 make block BLOCK=dense NPROC=2`) |
|---|---|
| dense block from empty `build/dense/` and `build/flow/dense/`, views to final GDS | 38 min 13 s |
| of which the tt characterisation of abr_fa_cmc_k4p5_k9p5 (882 points on each input pin) | 36 min 7 s |
| of which the OpenROAD flow | 57 s |

The time was measured on commit "Dense block keeps its nets untouched but not its instances, so global_connect joins their supply pins; a note on the point's Liberty sharing the library's name", while the machine's other cores were busy.
