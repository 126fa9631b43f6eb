sizing_silent_deck: a deck that simulates cleanly and prints none of pair_op's figures (tests/test_sizing.py)
R1 a 0 1k
V1 a 0 1
.control
op
echo "gm = 14.7"
.endc
.end
