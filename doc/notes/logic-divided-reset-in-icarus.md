# Divided-domain flops stayed unknown in the first Icarus runs

The first directed band search in Icarus read an unknown count and drove the band to X after the
first trial. The testbench held rst_n low from time 0, so no falling edge ever reached the
`negedge rst_n` processes. The reference-domain flops were reset by the clk_ref edges during reset,
but clk_div does not run while div_rst is high, so gray_counter and its reset release never left X.
A real chip resets these flops on the level.

Every testbench now starts with rst_n high and pulls it low at 1 ns, with every other input already
at a defined level. The reset test then also covers the divided-domain flops.
