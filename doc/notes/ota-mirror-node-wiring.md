# Drawn OTA: wiring on the mirror nodes

The first drawing of the OTA passed DRC and LVS but put 23.4 fF on d1, 21.7 fF on d2 and 17.3 fF
on fold (`signoff extract`, capacitance only). Those nodes carry the load-diode and output-mirror
poles, and the integrator phase error at fc is their capacitance over the diode's gm: the extra
wiring would have put ss_cold well past the 2.2 degree budget of the drawn OTA.

The cause was routing, not devices. The mirror rows faced their drains away from the routing
channel, so every drain wire crossed its own row, the poly between the islands of a row was drawn
wide, and the channel lines of d1 and d2 ran beside lines they overlapped for most of their length.

The mirror rows are now turned so their drains face the channel, the poly between islands is at its
minimum, and the channel lines are ordered so that d1 and d2 run beside lines they barely overlap.
The extraction then reads 15.9 fF on d1, 14.5 fF on d2 and 12.0 fF on fold. What remains is mostly
gate poly and the 44 um d1 line, which reaches both ends of the input pair's row. With the wiring
capacitors removed from the extracted netlist, ota_ac reads the schematic's figures again, so the
remaining shift of 0.1 degree is wiring alone (ota_ac at tt, ss_cold and ff_hot, schematic and
extracted OTA, in the layout review runs).
