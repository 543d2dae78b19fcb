* Fast ring of the ring benches (benches/ring.sp, benches/ring_fast.sp): supply, reset, the fast
* ring's RANGE pin and clock, str_ring held at RANGE = 1 through reset and its sampler bank.
* Circuit and timing: doc/benches/ring.md.
.include $ROOT/spice/str_ring.sp
.include $ROOT/spice/sampler.sp

vdd vdd 0 {vdd}
* reset: high from the start (every latch starts forced), falls at 5 ns
vrst rst_s 0 pulse({vdd} 0 4.95n 100p 100p 1u 2u)
rrst rst_s rst 50
* RANGE pin: 1 through reset; it flips to 0 at release + 10 ns, which the RANGE latch must ignore
vrgf rgf_s 0 pwl(0 {vdd} 14.95n {vdd} 15.05n 0)
rrgf rgf_s rgf 50
* sampling clock, 100 MHz, 100 ps edges, first rising edge at 2 ns
vclk clk_s 0 pulse(0 {vdd} 1.95n 100p 100p 4.9n 10n)
rclkf clk_s clkf 50

xrf rst rgf f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 vdd 0 str_ring
xsmf clkf f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 qf0 qf1 qf2 qf3 qf4 qf5 qf6 qf7 qf8 qf9 qf10 qf11 qf12 qbf0 qbf1 qbf2 qbf3 qbf4 qbf5 qbf6 qbf7 qbf8 qbf9 qbf10 qbf11 qbf12 vdd 0 sampler
* each flop output carries 5 fF for the XOR-tree input that loads it in the whole circuit
cqf0 qf0 0 5f
cqbf0 qbf0 0 5f
cqf1 qf1 0 5f
cqbf1 qbf1 0 5f
cqf2 qf2 0 5f
cqbf2 qbf2 0 5f
cqf3 qf3 0 5f
cqbf3 qbf3 0 5f
cqf4 qf4 0 5f
cqbf4 qbf4 0 5f
cqf5 qf5 0 5f
cqbf5 qbf5 0 5f
cqf6 qf6 0 5f
cqbf6 qbf6 0 5f
cqf7 qf7 0 5f
cqbf7 qbf7 0 5f
cqf8 qf8 0 5f
cqbf8 qbf8 0 5f
cqf9 qf9 0 5f
cqbf9 qbf9 0 5f
cqf10 qf10 0 5f
cqbf10 qbf10 0 5f
cqf11 qf11 0 5f
cqbf11 qbf11 0 5f
cqf12 qf12 0 5f
cqbf12 qbf12 0 5f
