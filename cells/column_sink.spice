.subckt column_sink COL ICOL ENH ENHB VDDH VSS

* cascode gate from a long pull-up into two diodes
* The pull-up is switched at its drain. Switched at its own 12 um2 gate it kicked G, and ICOL
* with it, above 1.5 V at power-down, and switched at its source it drew half of its channel
* charge out of G at wake, which took G to -0.78 V.
xmpg Q VSS VDDH VDDH sg13_hv_pmos w=0.3u l=40u $ about 0.5 uA, G moves only by n*vt*ln of its spread
xmps G ENHB Q VDDH sg13_hv_pmos w=0.5u l=0.4u $ switch only
xmg1 G G H VSS sg13_hv_nmos w=1.5u l=1u $ gm/id near 18 at 0.5 uA
xmg2 H H VSS VSS sg13_hv_nmos w=1.5u l=1u $ sets V(H), and so ICOL, 0.45 to 0.75 V

* ICOL input and mirror
* Every device of the mirror adds its noise to the line eight times over, and the line noise is
* sampled at both auto-zeros and read at both decisions, so the mirror runs in strong inversion.
xmnc P G ICOL VSS sg13_hv_nmos w=3u l=1u $ xmg1 density at 0.75 uA, so ICOL sits near V(H)
xmpd P P VDDH VDDH sg13_hv_pmos w=0.3u l=6u $ gm/id near 4 at 0.75 uA, small gate for a fast start
xmpm C P VDDH VDDH sg13_hv_pmos w=0.3u l=6u $ 1:1 copy of xmpd

* sink, 1:8
xmnd C C VSS VSS sg13_hv_nmos w=0.3u l=6u $ gm/id near 4, gate near 1.05 V
xms S C VSS VSS sg13_hv_nmos w=2.4u l=6u $ 8 x xmnd, about 5 uA on the line, saturated with S near 0.55 V
xmsc COL G S VSS sg13_hv_nmos w=6u l=1u $ same density as before, S stays near 0.6 V under G

* power-down
* C is not pulled down, so it rests near its diode's threshold and starts the next row from
* there. Held at VSS, it took 150 ns to come back on ICOL alone while the unloaded follower lifted
* the line above its level. P is still pulled up, because with no current in its diode the
* operating point at slow_cold did not converge.
xmpp P ENH VDDH VDDH sg13_hv_pmos w=0.5u l=0.4u $ switch only
xpk P ENHB cap_cmim w=3u l=3u $ ENHB's fall at wake pulls P most of the way to its level, which ICOL alone took 100 ns to reach
xmzg G ENHB VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ switch only
xmzs S ENHB VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ holds S, which COL's fall at power-down took to -0.44 V
xmh COL ENHB VSS VSS sg13_hv_nmos w=1u l=0.45u $ holds the line at VSS, 8 ns on 2.5 pF (F1)
.ends
