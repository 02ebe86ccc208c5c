# Trim levels: the class-AB source of u_hi

u_hi must source the 0.9 pC that lifts V1 (27 pF) by 2 Vh at each rising toggle. Its buffer sinks
hard (M2n) but sources only Ib + Is by itself, so a sense device Mc, gate on a replica line vr and
source on y, feeds a PMOS diode D that the output source M2p mirrors.

Three failures came on the way:
- Mc draws its current out of y, whose only pull-down is the follower's sink If: Mc and M2p were
  capped at If and 4 If, and V1 rose at 12 nA (34 mV in 100 us). If is now 5 nA and the mirror
  1:10 (43 nA of slew).
- With D and M2p at L = 0.4 and 0.5 um, M2p leaked at ff_hot: the lvt PMOS carries 7 nA per square
  at VGS = 0 there, D's own small current holds it near VSG = 0 in triode, and the mirror no longer
  holds. The levels drew 197 nA and then 138 nA at ff_hot and Vh read 24 mV. D and M2p are now
  0.42/2 and 4.2/2, Mc rests at about 0.2 nA so that D keeps some current, and M2p sits in the
  u_hi buffer only (the other two buffers have their M2p switch held off).
- D recovered slowly after each boost (a diode discharging its own gate capacitance, current
  falling as 1/t), and the extra M2p current left a tail of 50 to 70 uV on V1 for 200 us. The rest
  current of Mc (the replica ratio) makes the recovery exponential with a few us.

The figures come from the trim_levels bench (schematic) at the corners named.
