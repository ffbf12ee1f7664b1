probe bench
.include cells/bril_tmp_level.spice
X1 a 0 bril_tmp_level
Va a 0 1
.control
op
let r = 1/(-i(Va))
echo "r_ohm = $&r"
.endc
.end
