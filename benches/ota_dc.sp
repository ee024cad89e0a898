ota dc placeholder
v1 a 0 {vdd}
r1 a 0 1k
.control
op
echo "x = $&v(a)"
.endc
.end
