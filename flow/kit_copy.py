# KLayout batch script: a negative control for flow/xor_kit.py. Writes build/xorctl/ctl.gds holding a copy of
# the kit's sky130_fd_sc_hd__inv_1 under the name `ctl` (in build/ only; never committed), which xor_kit must
# report EQUAL.   klayout -b -r flow/kit_copy.py -rd out=build/xorctl/ctl.gds
import os
import pya

kit = pya.Layout()
kit.read(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"))
src = kit.cell("sky130_fd_sc_hd__inv_1")
ly = pya.Layout()
ly.dbu = kit.dbu
dst = ly.create_cell("ctl")
dst.copy_tree(src)
ly.write(out)
