* Start-up trim controller at rest

* Stands for the controller in benches that run no search: its rail carries the stand-in load, and
* its unpowered outputs sit at vss through their drains.
.subckt ibf_logic_idle vddl l_code4 l_code3 l_code2 l_code1 l_code0 l_trim_en l_drive_hi l_done l_fault vss

* rail load
XLOAD vddl vss ibf_logic_load

* outputs, unpowered
Rc4 l_code4 vss 1meg
Rc3 l_code3 vss 1meg
Rc2 l_code2 vss 1meg
Rc1 l_code1 vss 1meg
Rc0 l_code0 vss 1meg
Rte l_trim_en vss 1meg
Rdh l_drive_hi vss 1meg
Rdn l_done vss 1meg
Rft l_fault vss 1meg

.ends ibf_logic_idle
