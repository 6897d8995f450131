* The leaf blocks of iris_upmix, one file each. signoff replaces these with its own copies of the
* listed cells; a plain ngspice run reads them from here.
.include bias.spice
.include lo_buf.spice
.include lo_rep.spice
.include if_net.spice
.include core.spice
.include trim_dac.spice
.include detector.spice
.include comparator.spice
