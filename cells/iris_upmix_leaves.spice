* ==================================================================================================
* cells/iris_upmix_leaves.spice -- The leaf blocks, for a plain ngspice run
* ==================================================================================================
* Ports, operation and sizing: the datasheet of the blocks, section 9.

.include bias.spice
.include lo_buf.spice
.include lo_rep.spice
.include if_net.spice
.include core.spice
.include trim_dac.spice
.include detector.spice
.include comparator.spice
