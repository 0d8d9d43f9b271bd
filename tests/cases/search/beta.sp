stand-in block bench beta for the search driver
.param g=1
.csparam g_c={g}

vsup vdd 0 {vdd}
r1 vdd 0 1k

.control
set num_threads=1
op
let gsq = g_c^2
echo "gsq = $&gsq"
.endc
.end
