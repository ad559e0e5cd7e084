# LEF abstract of apf

`lef/apf.lef` is the abstract that `make layout` writes with Magic's `lef write -pinonly` at commit c256095. The macro is of class BLOCK and 192.16 × 269.635 µm, with its origin at the lower left corner. Each pin is the 0.5 µm foot of its metal 3 riser at the bottom edge, and all other metal of the block is obstruction on li1, met1, met2, met3 and met4, with the n-well as obstruction too. On that commit `signoff run signoff/apf.toml --only lef,rebuilt` passed both checks. The `lef` check found the size of 192.16 by 269.635 µm, four pins on their own nets' metal and every piece of metal under a PIN or OBS, and `rebuilt` found the committed file equal to `build/lef/apf.lef`. Two builds in a row, and one in a copy of the project at another path, gave byte-identical files, because Magic writes no date or path into the LEF. `--only drc,lvs` on the same commit passed on all three cells, so the layout is still clean after its ports were given their class and use.

| Pin | Direction | Use | Layer | Rectangle (µm) |
| --- | --- | --- | --- | --- |
| IN | input | signal | met3 | 15.020 0.000 15.620 0.500 |
| OUT | output | signal | met3 | 99.120 0.000 99.720 0.500 |
| VDD | inout | power | met3 | 92.920 0.000 94.420 0.500 |
| VSS | inout | ground | met3 | 96.020 0.000 97.520 0.500 |
