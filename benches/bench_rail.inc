* BENCH RAIL
* Board source behind the package (7.0 nH, Q of 8 at 120 MHz), with the on-die decap. These are
* bench elements that stand for the package and the die, not part of the macro.
.subckt bench_rail BOARD RAIL GND cdecap=250p
Lpackage BOARD package 7.0n
Rpackage package RAIL 0.66
Cdecap RAIL GND {cdecap}
.ends
