* stub_buf: ideal unity-gain buffer for bench tests
* OUT follows INP at once, so the stub comparator behind it sees the bench's inputs exactly and
* a bench's count of wrong decisions has a known value. INM, the bias and well pins are unused.
.subckt buf VDD VSS INP INM OUT PB PC NB NC NW
EOUT OUT VSS INP VSS 1
.ends buf
