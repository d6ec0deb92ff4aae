The section, biquad1m
=====================

``biquad1m`` is the whole 1 MHz section on schematic, generated into ``cells/biquad1m.spice`` by ``vantage-notch netlists``. It holds ``gm_in`` (Gm0 with R_P), Gm1 (``gm_unit_iso``), Gm2 and Gm3 (``gm_unit``), ``cmfb_x``, ``cmfb_y``, ``bias`` and ``dac5``, and the capacitors C_F and C_L as cap_mim_m3_1 arrays. The bias is made inside the cell, so a bench drives only ``vdd``, the inputs and the trim code.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - ``inp``, ``inn``
     - signal input, common mode at the output's (about 1.45 V)
   * - ``outp``, ``outn``
     - filtered output
   * - ``trim0`` … ``trim4``
     - trim code, 1.8 V CMOS levels, ``trim4`` the MSB
   * - ``vdd``, ``vss``
     - 1.8 V supply and ground

Gm1 senses the output and drives X, Gm2 drives Y from X and Gm3 drives X from Y, with the outputs of Gm1 and Gm3 crossed for their sign. Gm1 takes ``vctrl1`` and ``vgate1`` from chain 1 of ``bias``, and Gm2 and Gm3 take ``vctrl2`` and ``vgate2`` from chain 2. The loop of X drives the load gates of Gm1 and Gm3 (``vbpx``) and the loop of Y those of Gm2 (``vbpy``). X and Y are nets of the top cell (``xp``, ``xn``, ``yp``, ``yn``), which its layout will label.

Capacitor arrays
----------------

All three arrays use one square unit. The side is picked on a 0.05 um grid from 8 to 12 um so that whole numbers of units come nearest to C_F and to each half of the floating C_L (2.807 pF, ``doc/gm_in_cmfb.rst``). A unit of 8.25 um holds 2 fF/um² × (8.25 + 0.15 um)² = 141.1 fF at tt.

.. list-table::
   :header-rows: 1

   * - array
     - units
     - value at tt
     - against
   * - C_F, per side, top plate on X and bottom plate on the output
     - 19
     - 2.681 pF
     - 2.700 pF (−0.68 %)
   * - C_L, two anti-parallel halves from ``yp`` to ``yn``
     - 2 × 10
     - 2.822 pF
     - 2.807 pF (+0.54 %)

Each array is one instance with ``m`` set to its count, as LVS compares it, and ``mult`` set alike so that the kit's mismatch term takes the whole area of the array. The plan's 10 um unit would need 13 and 2 × 7 units, 0.8 % under C_F and 2.8 % over C_L.
