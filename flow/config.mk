export PLATFORM = asap7
# the IP is specified in low-threshold devices
export ASAP7_USE_VT = LVT
export DESIGN_NAME ?= akita_top
export DESIGN_NICKNAME = akita

# FLOW_ROOT and FLOW_RTL come from run_flow.sh
export VERILOG_FILES = $(foreach file,$(FLOW_RTL),$(FLOW_ROOT)/$(file))
export SDC_FILE ?= $(FLOW_ROOT)/flow/constraints.sdc
export SYNTH_HDL_FRONTEND = slang

# abc maps adders to simple gates: the kit's full and half adder cells come in one weak size
# only, and their carry chains missed the half period after word by over a nanosecond
export ADDER_MAP_FILE =
# abc's area script: 10% fewer cells than its delay script and 25% less routing time, with
# setup still met at the slow corner once the trim's step search left the path behind word
export ABC_AREA = 1

# synthesis maps at the slow corner, the rest of the flow times both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# ps, as the asap7 Liberty. Repair aims past zero so that detailed routing and extraction
# leave positive slack
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 50

export OR_SEED = 7
