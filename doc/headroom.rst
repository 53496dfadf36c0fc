Headroom
========

VDS less the saturation voltage (vdss) of each first-stage device, in mV, from the schematic
at the working point 10 us after power-up. One device of each matched group is listed; its
twins on the other side read the same. The stack budget asks for 100 mV or more everywhere.
The last line is the transconductance of one side of the input pair (four units), which the
noise budget holds above 1.2 mS. The bench reads device probes, which only the schematic
has, so it runs on the schematic even where a cell is drawn.

Made by ``python3 tools/headroom.py``, which runs
``signoff sim signoff/jackdiffamp.toml headroom --corner CORNER --schematic -j 1`` for each corner.

.. list-table::
   :header-rows: 1

   * - Device
     - Instance
     - tt
     - slow_hot
     - slow_cold
     - fast_hot
     - skew_hot
   * - tail, one of two halves
     - xt1
     - 1128
     - 962
     - 633
     - 1614
     - 1174
   * - input pair, one unit of four a side
     - xpa1
     - 1362
     - 1038
     - 1717
     - 910
     - 1308
   * - PMOS load
     - xla
     - 209
     - 260
     - 170
     - 280
     - 286
   * - PMOS cascode
     - xqa
     - 1618
     - 1069
     - 1444
     - 1654
     - 1468
   * - folding source, one unit of four a side
     - xfa1
     - 117
     - 111
     - 106
     - 132
     - 138
   * - CM trim device
     - xsa
     - 232
     - 251
     - 198
     - 290
     - 306
   * - CM control device
     - xca
     - 123
     - 117
     - 111
     - 139
     - 145
   * - NMOS cascode
     - xna
     - 385
     - 322
     - 515
     - 214
     - 335
   * - input pair gm, one side (mS)
     - xpa1..4
     - 1.74
     - 1.53
     - 1.59
     - 1.90
     - 1.87

The smallest margin is 106 mV, on xfa1 at slow_cold.
