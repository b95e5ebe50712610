* pulse core

.subckt pulse_core IN VFIX VTUNE D G VDD VSS VDDRF VSSRF

* split the gated clock
Xsplit IN in_p in_n VDD VSS splitter

* matched delay pair, fixed and tuned
Xfixed in_p in_n fixed_p a VFIX VDD VSS delay_cell
Xtuned in_p in_n tuned_p b VTUNE VDD VSS delay_cell

* the unused outputs see only their stubs
* The first stage after each cell latch is the same on both outputs, so a light load here keeps the latch symmetric.

* combine the edges
* The A and B routes are drawn to equal length, so they get equal wire loads.
Xgate a b y VDD VSS edge_gate

* buffer the pulse onto the driver gate
Xbuffer y G VDD VSS VDDRF VSSRF pulse_buffer
Xdriver D G VDDRF VSSRF driver

.ends pulse_core
