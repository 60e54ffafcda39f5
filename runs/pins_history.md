# Pin access before `-pinonly`

The drivers' pins as the LEF gave them before `lef write -pinonly`, when a pin held the whole li1 of its net.

| Cell | Pin | Access points before `-pinonly` | Access points with `-pinonly` | Crossings with `-pinonly` (x, y in um) |
|---|---|---|---|---|
| abr_inv_1 | A | 2 | 2 | (0.23, 1.19), (0.69, 1.19) |
| abr_inv_1 | Y | 3 | 1 | (1.15, 1.19) |
| abr_inv_4 | A | 2 | 2 | (0.23, 1.19), (0.69, 1.19) |
| abr_inv_4 | Y | 3 | 0 | |
| abr_clkbuf_8 | A | 2 | 2 | (0.23, 4.25), (0.69, 4.25) |
| abr_clkbuf_8 | X | 6 | 0 | |

The counts before `-pinonly` were printed by `python -m abrisk.pins lef/*.lef` on commit "Drivers' pins on the hd track crossings: input pad over two tracks, channel li1 up to the mcon on y = 1.19 um, first drain joined right of the pad; LEF, Liberty at tt and ss and specify blocks made again". In the driver block of that commit (`make block NPROC=2`), the router's pin access found an access point for every pin of every instance (`#stdCellPinNoAp = 0`), detailed routing ended with no violation, and each of the six driver pins was reached through an mcon on one of the crossings above.
