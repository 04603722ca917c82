# Adjacent bands did not overlap at the bottom of the range

In the first cut the band current was (8 + code) units and each sub tail took a fine current of up to
0.17 band units. At typical, band 0 reached 2.10 GHz at the top of the window while band 1 started at
2.115 GHz. The fine range was 7.5% of frequency, and the step between the lowest bands was 8%,
because a linear current step is a large share of a small band current and frequency rises roughly
as the 0.65 power of current.

The offset is now 9 units, the fine share is larger (6-fin fine tails against 52-fin main tails, about
9 to 10% of frequency), and the main and sub tails were scaled up by 1.19 to move the range towards
2.5 to 6.5 GHz. The overlap that the specification asks for is needed only between bands that reach
3.5 to 4.75 GHz. There the step is now about 4.4% at typical against a fine range of 9.6%, and the
least overlap of the bench is 0.51 of a fine range.
