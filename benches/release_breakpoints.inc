* RELEASE BREAKPOINTS
* An unconnected source whose corners give the transient a time point every 1 ns over the 200 ns after
* pd falls at pd_release, where the bias loop starts again as it does after the supply ramp. Without
* them the first solver setting stalled there at tt and ff_cold.
vbprelease bprelease 0 pulse(0 1 {pd_release} 0.5n 0.5n 0 1n 200)
rbprelease bprelease 0 1meg
