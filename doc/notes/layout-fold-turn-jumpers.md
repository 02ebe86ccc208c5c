# Drawn OTA: turn jumpers over the fold slab

The first drawing of the OTA to its new schematic (shared shunt bias, vbn port, three-bottom
M11/M12) passed DRC and LVS but put 13.25 fF on fold, against 12.0 fF in the previous drawing
(`signoff extract signoff/ibf_ota.toml ibf_ota`, capacitance only, summed over every capacitor on
the node). d1 and d2 read 15.3 and 12.0 fF.

The cause was the third bottom. Each mirror chain turns at every island, so with three bottoms
the turn from B1 to B2 falls on the near side, where the jumpers to the tops run. Those turns were
drawn like the jumpers to the tops: li stubs up over the bottoms' gate slab to met1 tracks across
it. That slab is fold, and the two new tracks coupled 0.60 fF to p111 and 0.66 fF to p121.

The near-side turns are now drawn in li off the slab. In the order A1 B1 B2 A2 they nest: the B
turn joins its neighbour straight across the gap between the islands, and the A turn goes around
it between the row and the ring. Only the jumpers to the tops still cross the slab. fold then read
12.05 fF. With the diffusion gap under each slab cut from 0.30 to 0.27 um (difftap.3), the
extraction reads 15.1 fF on d1, 11.8 fF on d2 and 11.7 fF on fold, each below the previous
drawing's figure.
