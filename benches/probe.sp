probe of rppd
X1 a 0 0 odepot_rsense
V1 a 0 1
.control
op
let r = 1/(-i(V1))
print r
echo "rs_kohm = $&r"
.endc
.end
