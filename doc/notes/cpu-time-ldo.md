# CPU time of the ldo bench

`signoff sim signoff/pll.toml ldo --corner tt` took 40.3 s of user CPU and 40.3 s of wall time on one thread. The same deck run directly in ngspice with the scratch corner header takes about 7 s, so most of the time goes to the repeated model loads after each reset. ss took 29 s and ff 44 s.
