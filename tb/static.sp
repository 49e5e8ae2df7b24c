* static: comparator and test-mux controls held low
VSWAP SWAPSRC 0 0
RSWAP SWAPSRC SWAP 1k
VCMPCLK CMPCLKSRC 0 0
RCMPCLK CMPCLKSRC CMPCLK 1k
VTEN TENSRC 0 0
RTEN TENSRC TEN 1k
VTS0 TS0SRC 0 0
RTS0 TS0SRC TS0 1k
VTS1 TS1SRC 0 0
RTS1 TS1SRC TS1 1k
