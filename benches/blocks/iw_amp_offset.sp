* iw_amp: DREF offset from D and Re(Zpin) at the fired operating point, mismatch by device group
.include benches/core_fixture.spice
.param mm_only=0
* the netlists from mismatch_groups.tcl read the group number
.param group={mm_only}

CSH xtal 0 30p
IAC 0 xtal dc 0 ac 1

.control
op
let offset_mv = 1000 * (v(d) - v(dref))
let drop_mv = 1000 * (v(vdd) - v(d))
echo "offset_mv = $&offset_mv"
echo "drop_mv = $&drop_mv"
ac lin 1 4e6 4e6
let re_ohm = real(v(xtal))
echo "re_ohm = $&re_ohm"
.endc
.end
