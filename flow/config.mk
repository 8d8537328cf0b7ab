export DESIGN_NAME = huitone_count
export DESIGN_NICKNAME = huitone_count
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(HUITONE_ROOT)/rtl/huitone_count.sv
export SDC_FILE = $(HUITONE_ROOT)/flow/huitone_count.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners are repaired, not only the typical one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 30
# room between the outer ring and the pins on the die edge
export CORE_MARGIN = 20
export PLACE_DENSITY = 0.6

# the liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the counter leaks on vddd in power-down: sg13g2_buf_1 clock buffers leak a
# third of the sg13g2_buf_4 that the flow picks and still meet the 725 MHz
# divided clock, and the ports need no buffers of their own
export CTS_BUF_LIST = sg13g2_buf_1
export DONT_BUFFER_PORTS = 1

# the platform tracks miss the cell grid
export MAKE_TRACKS = $(HUITONE_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(HUITONE_ROOT)/flow/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7
