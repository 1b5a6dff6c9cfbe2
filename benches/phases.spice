* Phase drive for the staircase benches: the sequencer's order in whole 10 ns cycles,
* repeated every tconv, at DVDD with 0.2 ns edges into the column's own buffers.
* phi_az and phi1 start high, so that the operating point is taken in auto-zero, as the
* column sits between conversions.
vphi_az phi_az 0 pulse({dvdd} 0 400n 0.2n 0.2n {tconv - 400.4n} {tconv})
vphi1 phi1 0 pulse({dvdd} 0 410n 0.2n 0.2n {tconv - 410.4n} {tconv})
vs1 s1 0 pulse(0 {dvdd} 420n 0.2n 0.2n 300n {tconv})
vs2 s2 0 pulse(0 {dvdd} 730n 0.2n 0.2n {270n + steps * 100n} {tconv})
vphi2 phi2 0 pulse(0 {dvdd} 1000n 0.2n 0.2n {steps * 100n} {tconv})
ven en 0 pulse(0 {dvdd} 1080n 0.2n 0.2n 19.8n 100n)
