* Iriwake core: the settled state after enable and FIRE, as .nodeset, close enough that Newton's
* first attempt converges. Without it the operating point often falls back to a transient one,
* which can leave the interlock latch, the run latch or the reference anywhere.

* enable, supply good, interlock latched, hold run out, FIRE high
.nodeset v(ena)={vdd} v(fire)={vdd} v(xcore.xstartup.ena_b)=0 v(xcore.xstartup.en_b)=0
.nodeset v(xcore.xstartup.timer)={vdd} v(xcore.xstartup.ena_mid)={vdd}
.nodeset v(xcore.xstartup.comp)={vdd} v(xcore.xstartup.comp_b)=0 v(xcore.xstartup.comp_out)={vdd}
.nodeset v(xcore.xstartup.ok_b)=0 v(xcore.xstartup.ok_mid)=0 v(xcore.xstartup.alive)={vdd}
.nodeset v(xcore.xstartup.run)={vdd} v(xcore.xstartup.run_mid)={vdd} v(xcore.xstartup.unbal)=0.1
.nodeset v(xcore.xstartup.armed)={vdd} v(xcore.xstartup.armed_b)=0 v(xcore.xstartup.lvl)=0
.nodeset v(xcore.xstartup.level_b)={vdd} v(xcore.xstartup.lvl_out)=0 v(xcore.xstartup.xrep)={vdd}
.nodeset v(xcore.xstartup.latch_mid)={vdd} v(xcore.xstartup.latch_low)=0
.nodeset v(xcore.xstartup.hold)=0 v(xcore.xstartup.sink)=0 v(xcore.xstartup.done)={vdd}
.nodeset v(xcore.xstartup.hold_high)={vdd} v(xcore.xstartup.fire_b)=0 v(xcore.xstartup.fire_mid)=0

* the reference running: its mirror gate, loop and start-up kick
.nodeset v(xcore.xstartup.pgate)={vdd - 1.1} v(xcore.xstartup.cgate)=0.75 v(xcore.xstartup.czero)=0.75
.nodeset v(xcore.xstartup.emit1)=0.7 v(xcore.xstartup.rtop)=0.7 v(xcore.xstartup.emit8)=0.65
.nodeset v(xcore.xstartup.vref)=1.2 v(xcore.xstartup.vref1)=1.2 v(xcore.xstartup.kick)={vdd}

* bias, tail switch on, tail fired, and the amplifier at its level
.nodeset v(nb)=0.72 v(xcore.iptat)=0.72 v(xcore.xlimiter.nt)=0.72 v(xcore.xlimiter.pg)=0
.nodeset v(xcore.xlimiter.t0)={vdd} v(xcore.g)={vdd - 0.33} v(xcore.xlimiter.gb)={vdd - 0.33}
.nodeset v(xcore.xlimiter.t)={vdd - 0.3} v(xcore.xlimiter.s)={vdd - 1.13}
.nodeset v(xtal)={vdd - 1.15} v(d)={vdd - 0.44} v(dref)={vdd - 0.44} v(xcore.xamp.nbl)=0.73

* more iterations for Newton's first attempt, which starts from these values, 1 Tohm from each
* node to ground (under 2 pA) so that no node is left without a DC path, and KLU, with which the
* typical corner converges without gmin stepping (these decks run no .noise)
.option itl1=1000 rshunt=1e12 klu
