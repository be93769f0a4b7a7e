* rx_first stand-in: dqs edges at set times, not a circuit
* Rising edges of dqs cross 0.9 V at r1, r2 and r3 (s), falling ones half a
* period after each. The bench's pad crossings are at 0.353 and 2.853 ns:
* its sources cross at 0.345 and 2.845 ns, and 40 ohm into 200 fF adds 8 ps.
.subckt dqs_rx dqs_t dqs_c en dqs dqsb vdd vss r1=0.653n r2=1.853n r3=3.103n
vq dqs vss pwl(0 0 {r1-10p} 0 {r1+10p} 1.8 {r1+615p} 1.8 {r1+635p} 0
+ {r2-10p} 0 {r2+10p} 1.8 {r2+615p} 1.8 {r2+635p} 0
+ {r3-10p} 0 {r3+10p} 1.8 {r3+615p} 1.8 {r3+635p} 0)
vqb dqsb vss dc 0
.ends dqs_rx
