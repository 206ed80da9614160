.subckt column_sink COL ICOL ENH ENHB SAMHB VDDH VSS

* replica bias, always on, from the core's IREF mirror on ICOL
xmpr ICOL ICOL VDDH VDDH sg13_hv_pmos w=0.3u l=10u $ about 12 nA, weak inversion
xmpc R ICOL VDDH VDDH sg13_hv_pmos w=0.6u l=10u $ twice xmpr into the gate replica
xmpq Q ICOL VDDH VDDH sg13_hv_pmos w=0.3u l=10u $ 1:1 into the cascode replica

* gate replica, the sink's current density at 24 nA: 16 units of 0.3/10 are one 0.3/160 device
xmr1 R R r1 VSS sg13_hv_nmos w=0.3u l=10u $ string unit, the narrow unit of the bias strings
xmr2 r1 R r2 VSS sg13_hv_nmos w=0.3u l=10u $ string unit
xmr3 r2 R r3 VSS sg13_hv_nmos w=0.3u l=10u $ string unit
xmr4 r3 R r4 VSS sg13_hv_nmos w=0.3u l=10u $ string unit
xmr5 r4 R r5 VSS sg13_hv_nmos w=0.3u l=10u $ string unit
xmr6 r5 R r6 VSS sg13_hv_nmos w=0.3u l=10u $ string unit
xmr7 r6 R r7 VSS sg13_hv_nmos w=0.3u l=10u $ string unit
xmr8 r7 R r8 VSS sg13_hv_nmos w=0.3u l=10u $ string unit
xmr9 r8 R r9 VSS sg13_hv_nmos w=0.3u l=10u $ string unit
xmr10 r9 R r10 VSS sg13_hv_nmos w=0.3u l=10u $ string unit
xmr11 r10 R r11 VSS sg13_hv_nmos w=0.3u l=10u $ string unit
xmr12 r11 R r12 VSS sg13_hv_nmos w=0.3u l=10u $ string unit
xmr13 r12 R r13 VSS sg13_hv_nmos w=0.3u l=10u $ string unit
xmr14 r13 R r14 VSS sg13_hv_nmos w=0.3u l=10u $ string unit
xmr15 r14 R r15 VSS sg13_hv_nmos w=0.3u l=10u $ string unit
xmr16 r15 R VSS VSS sg13_hv_nmos w=0.3u l=10u $ string unit

* cascode replica, two diodes at the density of the old 0.5 uA pair
xmq1 Q Q H VSS sg13_hv_nmos w=0.3u l=8u $ 1/40 of the 1.5/1 um diode of old, for 12 nA in place of 0.5 uA
xmq2 H H VSS VSS sg13_hv_nmos w=0.3u l=8u $ as xmq1, puts S near 0.6 V under G

* hold switches: both gates track the replica in power-down and after the column hold, and are
* held from wake to the column hold, so the replica's noise is frozen between the two samples
xsc1 C ENHB R VSS sg13_hv_nmos w=0.3u l=0.45u $ switch only
xsc2 C SAMHB R VSS sg13_hv_nmos w=0.3u l=0.45u $ switch only
xsg1 G ENHB Q VSS sg13_hv_nmos w=0.3u l=0.45u $ switch only
xsg2 G SAMHB Q VSS sg13_hv_nmos w=0.3u l=0.45u $ switch only
xch C VSS cap_cmim w=25.8u l=25.8u $ 1 pF: kT/C and the switch's charge small against the sink's 0.2 V overdrive
xcg G VSS cap_cmim w=13u l=13u $ 0.25 pF: the cascode gate moves the current only through xms's output resistance

* sink, 11 uA, cut at its cascode while EN is low and after the column hold
* Below 7 uA the follower's tail into Cs and the auto-zeroed X left the line more than 0.39 mV short
* at the signal sample.
xms S C VSS VSS sg13_hv_nmos w=7.2u l=6u $ gm/id near 4 for low noise, about 620 x the replica
xmsc D G S VSS sg13_hv_nmos w=6u l=1u $ S near 0.6 V under G
xmcut COL ENH E VSS sg13_hv_nmos w=2u l=0.45u $ a second cascode when COL nears VDDH
xmoff E K D VSS sg13_hv_nmos w=2u l=0.45u $ as xmcut
xmh COL ENHB VSS VSS sg13_hv_nmos w=1u l=0.45u $ holds the line at VSS, 8 ns on 2.5 pF (F1)

* K falls about 70 ns after SAM, so the line stays put until the sampling switch has opened
* The line then rises to the follower's zero-current level, the same after every reset, and the
* 3.3 V sink current falls to the share of the row before the hold, about 20 uW less at typical.
xkp K SAMHB VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u $ switch only
xkn K SAMHB VSS VSS sg13_hv_nmos w=0.3u l=20u $ about 2 uA, slow on purpose
xck K VSS cap_cmim w=5u l=5u $ 37 fF sets the delay with xkn
.ends
