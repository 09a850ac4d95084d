# ngspice side of the timed paths of dfrtp_4 at tt_025C_1v80 and ff_n40C_1v95, from the result.json
# of each path of `itwin paths --corners tt_025C_1v80 ff_n40C_1v95 --jobs 2` at commit f048551099b6.
# value is the least period (setup) or the breaking skew (hold) and launch the launch delay to D at
# the probe of the found value, both in ps from the launch edge.

command = "itwin paths --corners tt_025C_1v80 ff_n40C_1v95 --jobs 2"
commit = "f048551099b6"
cell = "sky130_fd_sc_hd__dfrtp_4"

[[path]]
corner = "tt_025C_1v80"
clock_transition_ns = 0.01
load_pf = 0.0005
finished = "2026-12-20T18:53:11Z"
library = "lib/itwin_tt_025C_1v80.lib"
library_hash = "323515369d0c9d19"
edges = [
    {test = "hold", direction = "rise", value_ps = 429.6635, launch_ps = 377.0700},
    {test = "setup", direction = "rise", value_ps = 464.0567, launch_ps = 377.1566},
    {test = "hold", direction = "fall", value_ps = 521.3920, launch_ps = 471.7166},
    {test = "setup", direction = "fall", value_ps = 601.7922, launch_ps = 471.9017},
]

[[path]]
corner = "tt_025C_1v80"
clock_transition_ns = 0.5
load_pf = 0.0005
finished = "2026-12-20T18:53:31Z"
library = "lib/itwin_tt_025C_1v80.lib"
library_hash = "323515369d0c9d19"
edges = [
    {test = "hold", direction = "rise", value_ps = 500.4045, launch_ps = 506.3450},
    {test = "setup", direction = "rise", value_ps = 521.7074, launch_ps = 506.3662},
    {test = "hold", direction = "fall", value_ps = 544.0897, launch_ps = 596.8453},
    {test = "setup", direction = "fall", value_ps = 625.2777, launch_ps = 597.1441},
]

[[path]]
corner = "tt_025C_1v80"
clock_transition_ns = 1.5
load_pf = 0.0005
finished = "2026-12-20T18:56:03Z"
library = "lib/itwin_tt_025C_1v80.lib"
library_hash = "323515369d0c9d19"
edges = [
    {test = "hold", direction = "rise", value_ps = 589.9948, launch_ps = 600.9573},
    {test = "setup", direction = "rise", value_ps = 609.0043, launch_ps = 600.9742},
    {test = "hold", direction = "fall", value_ps = 570.3147, launch_ps = 685.9801},
    {test = "setup", direction = "fall", value_ps = 648.3881, launch_ps = 686.1388},
]

[[path]]
corner = "ff_n40C_1v95"
clock_transition_ns = 0.01
load_pf = 0.0005
finished = "2026-12-20T18:56:20Z"
library = "lib/itwin_ff_n40C_1v95.lib"
library_hash = "fd56efc6cbf8dbe4"
edges = [
    {test = "hold", direction = "rise", value_ps = 285.5927, launch_ps = 254.2671},
    {test = "setup", direction = "rise", value_ps = 310.9901, launch_ps = 254.3234},
    {test = "hold", direction = "fall", value_ps = 359.6568, launch_ps = 321.8150},
    {test = "setup", direction = "fall", value_ps = 409.1883, launch_ps = 321.8287},
]

[[path]]
corner = "ff_n40C_1v95"
clock_transition_ns = 0.5
load_pf = 0.0005
finished = "2026-12-20T18:59:17Z"
library = "lib/itwin_ff_n40C_1v95.lib"
library_hash = "fd56efc6cbf8dbe4"
edges = [
    {test = "hold", direction = "rise", value_ps = 340.5840, launch_ps = 329.9165},
    {test = "setup", direction = "rise", value_ps = 355.4910, launch_ps = 329.9206},
    {test = "hold", direction = "fall", value_ps = 374.3769, launch_ps = 392.6278},
    {test = "setup", direction = "fall", value_ps = 428.0712, launch_ps = 392.7206},
]

[[path]]
corner = "ff_n40C_1v95"
clock_transition_ns = 1.5
load_pf = 0.0005
finished = "2026-12-20T18:59:37Z"
library = "lib/itwin_ff_n40C_1v95.lib"
library_hash = "fd56efc6cbf8dbe4"
edges = [
    {test = "hold", direction = "rise", value_ps = 401.2212, launch_ps = 336.4029},
    {test = "setup", direction = "rise", value_ps = 415.2416, launch_ps = 336.4169},
    {test = "hold", direction = "fall", value_ps = 392.6851, launch_ps = 391.6224},
    {test = "setup", direction = "fall", value_ps = 444.8940, launch_ps = 391.6406},
]
