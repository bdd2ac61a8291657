Design review
=============

The plan was reviewed before any circuit existed, by reading the requirements and the plan
only (findings R1 to R6), then again by a second reading of the plan (cases 2.1 and 2.2). The
first whole receiver in transistors was reviewed by reading its netlists and waveforms
(findings D1 to D6). The table keeps each failing case, its severity, what the design does
about it, and the test or run that shows the result now.

Figures are from the kit's models. "Schematic" means every block from its SPICE netlist with
estimated wire loads. "Extracted" means slicer_core (comparator and trim DAC) from its drawn
layout, with capacitance extracted by Magic, and the other blocks as schematics. The runs
named here are listed below the table.

.. list-table:: Findings
   :header-rows: 1
   :widths: 4 28 6 26 18 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result now
@@ROWS@@

Runs
----

@@RUNS@@

Mismatch run (``make mc``)
--------------------------

@@MC@@

Crossings (``make crossings``)
------------------------------

@@CROSSINGS@@

Power-up
--------

@@POWERUP@@
