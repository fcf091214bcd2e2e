# Starving PMOS bias settling

The starving PMOS gates (72 devices of 4/2) hang on one node, `vp`. A single replica branch of about 9 uA drove it with a time constant near 80 ns. After the preset at tt the first launched wave took 39.9 ns at code 16, where the DC characterisation gives about 27 ns, because `vp` was still catching up with VCTL.

The replica is now four copies of the replica NMOS and the diode PMOS. The DC bias is unchanged and `vp` settles about four times faster for 27 uA more supply current. The first wave at tt now takes 26.0 ns.
