AtLimitArcs reference manual
============================

AtLimitArcs characterises the project's own sky130 cells from their transistor netlists. It recognises
each cell's function and timing arcs, confirms them in ngspice, measures NLDM delay and transition tables
and pin capacitances at every corner of the specification, and writes one Liberty library per corner.

.. toctree::
   :maxdepth: 2

   cells
   measurement
   tables
   limits
   three_state_check
   paths
   kitref
   kit_inv1
   time_step
   dask
   design_review
