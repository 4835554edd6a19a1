Kit generator width is per finger
=================================

The first pump layout passed the core sizes to the kit's MOSFET generator as drawn in the schematic (W 4.8 um with nf 2), and every core device came out twice as wide. The generator's w is the width of one finger, while the schematic's W is the total, so the gate contacts landed where the script expected the drain strip and Magic reported metal1 spacing errors around each NMOS. The layout script now passes W/nf to the generator.
