Output filter
=============

The output filter is a third-order Bessel bandpass driven by the current of
the driver and loaded by 50 ohm, in the modified ladder form of "A 9-pJ/Pulse
1.42-Vpp OOK CMOS UWB Pulse Generator for the 3.1-10.6-GHz FCC Band" (Bourdel
et al., Section III.A, Table 1 and Fig. 4). A shunt resonator Lp1 and Cp1 sits
at the drain and biases it from VDDRF, a series resonator Cs1 and Ls1 follows,
then a shunt resonator Lp2 and Cp2, and the series output capacitor C3 feeds
OUT. The drain node of the driver is part of Cp1, as in Section III.B and
Fig. 5 of the same paper. The inductors are the project's inductor_q10 model,
whose series loss gives Q = 10 at 6.5 GHz, and the capacitors are cap_cmim.

Derivation
----------

The script ``python/biedgepulser/filter_design.py`` holds every step, and
``tests/test_filter_design.py`` checks it. Run it from the project root to
print the values:

::

   PYTHONPATH=python .venv/bin/python -m biedgepulser.filter_design

Prototype
   A current source drives a shunt capacitor, a series inductor and a shunt
   capacitor across a 1 ohm load. Its transimpedance is 1 / D(s), where D is
   the reverse Bessel polynomial (s^3 + 6 s^2 + 15 s + 15) / 15. A continued
   fraction of the odd and even parts of D, from the load end, gives
   5/6, 0.48 and 1/6 for a delay of 1 s. Scaled by 1.7557 so that the response
   is 3 dB down at 1 rad/s, the values from the source are g1 = 1.4631,
   g2 = 0.8427 and g3 = 0.2926. Note that these differ from the equally
   terminated Bessel table, because the source here has no resistance.

Band transform
   The band is centred at 7 GHz with 7 GHz between the -3 dB edges (4.33 and
   11.33 GHz), above the 6.85 GHz middle of the 3.1 to 10.6 GHz mask because
   the 75 ps drive pulse falls by about 10 dB from 3 to 10 GHz. Each shunt
   capacitor g becomes g / (R B) in parallel with R B / (g w0^2), and the
   series inductor becomes g R / B in series with B / (g R w0^2). At R =
   50 ohm this gives Lp1 = 0.78 nH, Cp1 = 665 fF, Cs1 = 540 fF, Ls1 = 0.96 nH,
   Lp2 = 3.89 nH and Cp2 = 133 fF.

Modified ladder
   Lp2 is far above the 0.4 to 1.5 nH within which the inductors keep Q = 10
   and a self-resonance above 15 GHz (Section III.A of the paper). The ratio
   Lp2 / Lp1 = g1 / g3 = 5 holds at every impedance level, and the series C3
   only raises the level seen at N3 (50 ohm (1 + Q^2)), so no straight scaling
   fits the range. The seven elements are therefore fitted to the transimpedance
   of the textbook ladder, with the Q = 10 losses, the pad and the wire loads
   in place. The fit weighs magnitude and group delay from 0.55 to 1.6 times
   the centre, and outside that band it only penalizes a response above the
   target. It follows the target within 0.47 dB in band, with Ls1 and Lp2 at
   1.5 nH and C3 at its 2 pF bound.

Drain capacitance
   The fit holds the whole capacitance of the drain node, 735 fF. The driver
   presents 392 to 393 fF when it is off (measured at 6 GHz at tt, ss_hot and
   ff_cold), and its strap to the filter adds 30 fF. The design takes out
   0.43 pF, measured on an earlier driver with a wider switch, and Cp1 is
   305 fF. The 7 fF difference moves the input resonance by 0.5%. The
   reference design took 0.93 pF out of 1.43 pF for its own driver.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Drawn as
   * - Lp1
     - 0.83 nH
     - inductor_q10, to VDDRF
   * - Cp1
     - 305 fF
     - cap_cmim 14.21 um, to VDDRF
   * - Cs1
     - 421 fF
     - cap_cmim 16.70 um
   * - Ls1
     - 1.5 nH
     - inductor_q10
   * - Lp2
     - 1.5 nH
     - inductor_q10, to VSSRF
   * - Cp2
     - 206 fF
     - cap_cmim 11.67 um, to VSSRF
   * - C3
     - 2.0 pF
     - cap_cmim 36.46 um

The output resonator returns to VSSRF. With it on VDDRF, the bounce of VDDRF
on its package feed reached OUT through Lp2 and C3, and the OOK line at
1.6 GHz came within 1.7 dB of the -75.3 dBm/MHz mask at ff_cold in the
output block bench, against 10.5 dB below 2.5 GHz with the VSSRF return
(3.7 and 13.0 dB at tt).

Transimpedance
--------------

The AC testbench ``benches/block/filter_ac.sp`` drives the drain with a 1 A AC
current while the driver is held off by its buffer and its strap is in place, and it prints the
peak, the -3 dB and -10 dB bands, the ripple (the deepest dip between two
higher points inside the -10 dB band) and the attenuation from the peak at the
mask corners. Run it with
``signoff sim benches/blocks.toml block_filter_ac --corner tt,ss_hot,ss_cold,ff_cold``
(one corner with ``make block BENCH=block_filter_ac CORNER=tt``); the figures
below are from that run. The loss compares the power driven into the
drain with the power in the load.

.. list-table:: Schematic, block_filter_ac
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Peak transimpedance
     - 42.1 ohm at 6.56 GHz
     - 41.6 ohm at 6.50 GHz
     - 41.6 ohm at 6.50 GHz
     - 42.6 ohm at 6.58 GHz
   * - -3 dB band
     - 4.56 to 10.97 GHz
     - 4.57 to 10.69 GHz
     - 4.57 to 10.69 GHz
     - 4.56 to 11.25 GHz
   * - -10 dB band
     - 3.28 to 13.16 GHz
     - 3.17 to 12.78 GHz
     - 3.17 to 12.78 GHz
     - 3.42 to 13.56 GHz
   * - In-band ripple
     - 0 dB
     - 0 dB
     - 0 dB
     - 0 dB
   * - Attenuation at 0.96 GHz
     - -52.7 dB
     - -51.1 dB
     - -51.2 dB
     - -54.4 dB
   * - Attenuation at 1.61 GHz
     - -36.7 dB
     - -35.3 dB
     - -35.3 dB
     - -38.3 dB
   * - Attenuation at 14 GHz
     - -12.8 dB
     - -14.1 dB
     - -14.1 dB
     - -11.4 dB
   * - Attenuation at 20 GHz
     - -26.6 dB
     - -27.7 dB
     - -27.7 dB
     - -25.5 dB
   * - Loss at the centre
     - 1.43 dB
     - 1.44 dB
     - 1.44 dB
     - 1.41 dB

.. image:: plots/filter_ac.png

The plot comes from the tt run of that bench:

::

   PYTHONPATH=python .venv/bin/python -m biedgepulser.filter_design plot \
     build/blocks/block_filter_ac/spec/block_filter_ac/tt/filter_ac.txt doc/plots/filter_ac.png "schematic, tt"

The response falls monotonically on both sides of the band, with no hump or
second passband. At 1.61 GHz, where the mask is 34 dB under its in-band level,
the filter is 35 to 38 dB down, and the series C3 adds a fourth zero at DC. The
lossless target is 28.6 dB down there, and the fit is allowed to fall faster
than its target outside the band but never slower. At 14 GHz the filter alone is only
11 to 14 dB down (the target 7.1 dB), and the spectrum there relies on the roll-off
of the drive pulse.
