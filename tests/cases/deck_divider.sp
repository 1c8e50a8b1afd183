deck test: a divider with one measure that finds nothing
R1 in out 1k
R2 out 0 1k
V1 in 0 $VIN
.control
op
let half = v(out)
echo "half_v = $&half"
dc v1 0 1 0.1
meas dc never when v(out)=5 rise=1
.endc
.end
