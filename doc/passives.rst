Base-feed resistors and the mirror-bus decoupling
=================================================

The test cells of rppd_resistor and cmim_array, as the stage bias cell will draw them. Every figure below comes
from ``bash .ci/run`` on a clean clone of commit e4e0751 on 2026-12-19: the values from ``tclsh tests/run.tcl``
(ngspice on the netlists of ``signoff extract``, tt, 27 C, the kit's models) and the areas and wiring
capacitances from the ``signoff run`` in the same job.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Cell
     - Drawn
     - Simulated (extracted)
     - Target
     - Error
     - Area, wiring
   * - feed_resistor (RF)
     - one rppd segment, w 2 um, l 2.045 um
     - 299.27 ohm
     - 300 ohm within 1 %
     - -0.24 %
     - 54.0 um2, 1.57 fF
   * - base_resistor (RR)
     - eight such segments in series
     - 2394.1 ohm
     - 2400 ohm within 1 %
     - -0.25 %
     - 229.7 um2, 12.0 fF
   * - decap
     - 2 x 4 cap_cmim of 13 x 13 um
     - 2062.2 fF at 1 MHz
     - hand value 2044.64 fF within 3 %
     - +0.86 %
     - 2097.2 um2, 17.5 fF

Hand calculations
-----------------

rppd_resistor takes the length from the kit's rppd subcircuit, R = rsh l / (w + 0.006 um) + 2 rz / w, with the
typical rsh of 260 ohm/sq and rz of 35 ohm um at each head. At w = 2 um, 300 ohm gives l = (300 - 35) x 2.006 /
260 = 2.0446 um, drawn as 2.045 um on the grid, 300.05 ohm by the same formula. The simulation gives 0.26 % less
than the formula. This was not traced further: the model's field and width terms (ecrit, dfinf, xw) are left out of
the formula, and 0.26 % is well inside the 1 % that the test holds.

The decap's hand value uses the kit's cap_cmim coefficients, 1.5 fF/um2 of area and 0.04 fF/um of perimeter: 8 x
(1.5 x 169 + 0.04 x 52) = 2044.64 fF. The extracted netlist adds 17.53 fF of wiring between the two plates, and
2044.64 + 17.53 = 2062.17 fF is the simulated figure to the last digit printed.

A segment too few in base_resistor would read 2095 ohm (-12.7 %), and half or twice either value is far outside the
tolerance, so the two tests catch a factor of 2 and a missing segment.

What was seen and not acted on
------------------------------

- Magic extracts each rppd body as a node of its own (net_0_0 in feed_resistor), with about 0.5 fF to GND and
  0.07 fF to each end, and signoff ties it to ground through 1e15 ohm. The kit's model already holds the body's
  capacitance, so the extracted netlist counts about 0.5 fF twice at each segment. It is too small to move
  zfeed, and it is signoff's extraction, so nothing here changes it.
- drc and lvs run on feed_resistor, base_resistor, decap and passive_min (two 0.5 x 0.5 um segments in
  parallel, two 1.14 x 1.145 um units in a row). Other widths, lengths and unit sizes are drawn only in the
  parameter tests, which check that something was drawn, and no DRC runs on them. A series chain at the least
  width and an array of several rows at the least unit size have not been through drc.
