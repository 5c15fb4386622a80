# elvquad_ctrl on the asap7 platform; benches/flow.py sets ELVQUAD_ROOT and NUM_CORES
export PLATFORM = asap7
export DESIGN_NAME = elvquad_ctrl
export DESIGN_NICKNAME = elvquad_ctrl

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ELVQUAD_ROOT)/rtl/elvquad_ctrl.sv \
                       $(ELVQUAD_ROOT)/rtl/elvquad_gray_counter.sv \
                       $(ELVQUAD_ROOT)/rtl/elvquad_slip_test.sv
export SDC_FILE = $(ELVQUAD_ROOT)/flow/elvquad_ctrl.sdc

# The platform defaults to its fast corner: synthesise at the slow one and repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# Small floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 1
export PLACE_DENSITY = 0.5

export SKIP_LAST_GASP = 1
