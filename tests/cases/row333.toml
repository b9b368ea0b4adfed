# A 3.33 um row on the kit's 0.37 um track grid

name = "row333"
height = 3.33
site = "umt_row333"
site_width = 0.46

[tracks]
pitch = 0.37
offset = 0.185
low = 0.925
high = 1.665
top = 2.035

[rails]
width = 0.48

[lines]
shared = true
nwell = 1.49
nsdm_top = 1.49
psdm_bottom = 1.49
hvtp_bottom = 1.49

[bands]
pad_track = 1.295
edge_to_diffusion = 0.235

[columns]
grid = 0.005

[supply]
pc_met1 = 0.555
pc_met1_p = 2.405
pc = 2.96
vpwr_contact = 3.15
vpwr_rail = false

[body]
pmos = "VPB"
tie = "VPWR"

[tap]
spacing = 15.0
nsdm = [[-0.19, 0.19], [1.11, 2.95]]
psdm = [[0.19, 1.11], [2.95, 3.52]]
