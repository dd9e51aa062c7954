# Slow driver release through the shared enable rails

The first driver_enable made en from NAND(drv_en, pd_b) through one inverter and en_b from en through a second one. When drv_en rose, en (the header of every main-driver NOR) came up while en_b still held the hold NMOS of the twenty drivers with a low code, so each NOR fought its hold device. en stalled near 0.9 V, en_b fell late, and at tt the drivers started about 0.9 ns after drv_en.

Taking en_b straight from the NAND, with en as its inverse, fixed the start, but then en had to wait for en_b when drv_en fell. At slow_cold en fell 1.9 ns after drv_en, and the 0.15u hold PMOS of the bit-10 NAND was still lifting its 6.4u gate, so that PMOS conducted past the point where the input switches close.

en is now NOR(en_b, not drv_en): it rises only once en_b is low, and falls one small inverter after drv_en. The NAND pull-up on drv_en is 2u and the NAND hold PMOS is 0.3u like the code PMOS. At slow_cold the bit-10 PMOS now turns on 0.6 ns after drv_en rises and off 0.55 ns after it falls.
