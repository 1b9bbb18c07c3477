* Deck that prints its point and then exits with code 3
V1 a 0 1.2
R1 a 0 1k
.control
op
echo "hazewatch p0 v=$&v(a)"
quit 3
.endc
.end
