Extraction
==========

Wiring capacitance of the nets that set the margins, from Magic's capacitance-only
extraction of the drawn cells. Each figure is the sum of every extracted capacitor on the
net, coupling to other nets included. Nets that two cells share add both cells' wiring;
the wiring between the cells at the top level is not drawn, so it is in neither.

Made on 2026-12-25 by ``python3 tools/extraction.py``
(``make extraction``), which runs ``signoff extract signoff/CELL.toml CELL`` for each drawn
cell and ``signoff sim signoff/jackdiffamp.toml stability --corner CORNER -j 1`` with and without ``--schematic``.

.. list-table::
   :header-rows: 1

   * - Net
     - Drawn in
     - Extracted (fF)
     - Schematic estimate (fF)
   * - s
     - jda_ota
     - 447.1
     - 40
   * - fa
     - jda_ota
     - 172.3
     - 30
   * - fb
     - jda_ota
     - 172.8
     - 30
   * - g2p
     - jda_ota
     - 42.5
     - 20
   * - g2n
     - jda_ota
     - 42.5
     - 20
   * - drvp
     - jda_ota
     - 85.4
     - 50
   * - drvn
     - jda_ota
     - 85.4
     - 50
   * - ip
     - jda_ota
     - 223.7
     - none
   * - in
     - jda_ota
     - 223.6
     - none
   * - cm
     - jda_cmfb
     - 38.0
     - none
   * - vcmc
     - jda_ota, jda_cmfb
     - 38.5
     - none
   * - vcms
     - jda_ota, jda_cmfb
     - 94.1
     - none

Each A net against its B image, which the floorplan holds within 2%:

.. list-table::
   :header-rows: 1

   * - Pair
     - A (fF)
     - B (fF)
     - Difference (%)
     - Within
   * - ip / in
     - 223.7
     - 223.6
     - 0.06
     - yes
   * - fa / fb
     - 172.3
     - 172.8
     - 0.30
     - yes
   * - g2p / g2n
     - 42.5
     - 42.5
     - 0.00
     - yes
   * - drvp / drvn
     - 85.4
     - 85.4
     - 0.00
     - yes

Phase margins of both loops with the schematic of every cell and with the drawn
cells extracted (stability bench, degrees):

.. list-table::
   :header-rows: 1

   * - Corner
     - DM, schematic
     - DM, extracted
     - CM, schematic
     - CM, extracted
   * - tt
     - 81.7
     - 82.7
     - 69.0
     - 69.9
   * - slow_hot
     - 83.0
     - 83.8
     - 69.0
     - 69.8
   * - slow_cold
     - 83.9
     - 84.7
     - 69.5
     - 70.4
   * - fast_hot
     - 78.5
     - 79.7
     - 67.7
     - 68.8
   * - skew_hot
     - 79.5
     - 80.5
     - 67.9
     - 68.8

Most of s, ip and in is capacitance that the extraction books between the input pair's
gates and its well on s (161 fF from s to ip alone), not routing.
The extracted netlist reads +0.8 to +1.2 degrees of margin against
the schematic over both loops and every corner. Where it reads more, we have not traced
why: the junction areas and perimeters of the extracted pair devices equal those that the
kit's model computes for the schematic, so the junctions are not the cause.
