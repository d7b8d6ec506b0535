# CPU time of the ldo bench

`signoff sim signoff/pll.toml ldo --corner tt` took 44 s of user CPU on one thread, ss 37 s and ff 53 s, with the second 1 MHz rejection run at the corner rail. The same deck run directly in ngspice with the scratch corner header takes about 7 s, so most of the time goes to the repeated model loads after each reset.
