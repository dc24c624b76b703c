* dev/standin_route.spice: DEVELOPMENT ONLY stand-in for the channel while its ladder was
* being built: lossless 40 ohm lines of 1 ns with the pad capacitance. Never in signoff.
.subckt route_dq pad_a1 pad_v pad_a2 dram_a1 dram_v dram_a2 vddq vss
t1 dram_a1 vss pad_a1 vss z0=40 td=1n
t2 dram_v vss pad_v vss z0=40 td=1n
t3 dram_a2 vss pad_a2 vss z0=40 td=1n
c1 pad_a1 vss 200f
c2 pad_v vss 200f
c3 pad_a2 vss 200f
.ends route_dq
.subckt route_dqs pad_t pad_c dram_t dram_c vddq vss
t1 dram_t vss pad_t vss z0=40 td=1n
t2 dram_c vss pad_c vss z0=40 td=1n
c1 pad_t vss 200f
c2 pad_c vss 200f
.ends route_dqs
