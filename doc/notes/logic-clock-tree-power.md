# Clock gates first raised the controller's power

## What failed
With the word register and the dither registers behind two sky130_fd_sc_hd
dlclkp_1 gates, the routed `sar_ctrl` drew 81.0 uW at 16 MHz in normal mode
(flow run of commit f28bce6 with the clock-gate define set), more than the
79.3 uW of the ungated first cut, and its setup slack at the slow corner
fell to -0.29 ns on the paths from the DAC flip-flops to DACN.

## Cause
The stock clock-tree step built every clock net, the gated ones included,
as an H-tree of clkbuf_16 cells with a dummy load, and then inserted delay
buffers (clkbuf_16 again) on the free branch to balance its latency against
the gated branches. The clock group rose from 32.4 to 39.3 uW. The same
latency, 1.7 ns from the CLK pin to the DAC flip-flops, used up the 3.1 ns
that a DAC output has inside the shortest half clock.

## Fix
The flow settings give the clock-tree step clkbuf_1, clkbuf_2 and clkbuf_4
only, with no dummy loads and no latency-balancing buffers. The skew left
between a gated branch and the free one is small against a half clock, and
the hold repair covers it. With the registers gated in groups the next run
gave 46.5 uW, a setup slack of 0.116 ns and a hold slack of 0.123 ns.

The step still gave every gated net a tree of three buffers, even for four
flip-flops. It now builds a tree for CLK alone (`-clk_nets clk`), and each
gate drives its flip-flops directly, which took the next run from 42.9 to
38.9 uW.
