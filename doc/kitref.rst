Kit reference library
=====================

The kit reference library holds the method against the kit's own timing tables. The kit's
sky130_fd_sc_hd__inv_1, __inv_4, __nand3_1, __a21oi_1, __mux2_1 and __ebufn_1 are extracted from their
layouts with their parasitic capacitance (``signoff extract signoff/kitref.toml``, into
``build/extracted/``), the very netlists that the sign-off simulates, and characterised by the same flow
as the own cells at the kit's corners tt_025C_1v80, ss_n40C_1v60 and ss_100C_1v60 (``make kitref``). The
library, ``build/kitref/CORNER/kitref__CORNER.lib``, is signed off by ``signoff/kitref.toml``, whose
reference check holds the median error of delays and slews against the kit's tables to 10%, pooled over
the six cells at each corner. No cell is left out to bring that median down.

Two choices of the same writer make the comparison like for like. The kit's groups for these cells carry
no ``when``, so each arc is written as the kit writes it, one unconditional group that holds the slowest
side state (``--unconditional-only``), and the state groups stay in the run report. Each table starts from
the kit's own index values for the cell (``--kit-index``, index_1 and index_2 only, read from the kit's
library), so the comparison at those points needs no interpolation. No table value of the kit is read by
the characteriser. ``atlimitarcs compare`` reads the kit's tables for the figures below only.
