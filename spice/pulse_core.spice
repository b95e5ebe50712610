* pulse core

.subckt pulse_core IN VFIX VTUNE D G VDD VSS VDDRF VSSRF

* split the gated clock
Xsplit IN in_p in_n VDD VSS splitter
XCw_in_p in_p VSS cparasitic c=25f
XCw_in_n in_n VSS cparasitic c=25f

* matched delay pair, fixed and tuned
Xfixed in_p in_n fixed_p a VFIX VDD VSS delay_cell
Xtuned in_p in_n tuned_p b VTUNE VDD VSS delay_cell

* the unused outputs see only their stubs
* The first stage after each cell latch is the same on both outputs, so a light load here keeps the latch symmetric.
XCw_fixed_p fixed_p VSS cparasitic c=3f
XCw_tuned_p tuned_p VSS cparasitic c=3f

* combine the edges
* A and B are mostly the drain straps of the output tapers beside their VDD straps, and A also carries the edge gate's n-well.
XCw_a a VSS cparasitic c=210f
XCw_b b VSS cparasitic c=180f
Xgate a b y VDD VSS edge_gate

* buffer the pulse onto the driver gate
Xbuffer y G VDD VSS VDDRF VSSRF pulse_buffer
Xdriver D G VDDRF VSSRF driver

.ends pulse_core
