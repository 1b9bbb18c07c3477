* Resistor divider for cache tests
V1 a 0 1.2
R1 a b 1k
R2 b 0 2k
.control
op
echo "hazewatch p0 v=$&v(b)"
echo "hazewatch p1 v=$&v(a)"
.endc
.end
