# xschem exits with status 10 on a symbol with in and out pins

The first steering symbol gave its pins dir=in and dir=out while the schematic used devices/iopin.sym for every port. xschem then exited with status 10 and an empty log, and make stopped, although the netlist had been written. The status comes from the mismatch between the symbol's pin directions and the schematic's iopin ports.

Every pin of xschem/steering.sym is now dir=inout, as in termination.sym, and the netlist builds with status 0.
