# First div edge after reset depended on the clk level

With reset applied only on the flip-flop outputs, the prescaler's first and second TSPC stages kept
computing the next state during reset. When div_rst fell while clk was high, the output stage took
that next state at once, and the first div edge came one clk edge earlier than when div_rst fell
while clk was low.

Reset now also acts on the input of flip-flop b (next b = a and not div_rst), which makes state 100
a fixed point of the prescaler. The internal stages agree with the outputs whenever div_rst falls,
and the first div rising edge always follows the first clk rising edge after the release.
