# ORFS design config for {{ top }}, written by `lowvolt flow` ({{ what }}).
# Read by $FLOW_HOME/Makefile before the platform's config.mk: what the platform sets with
# `=` (not `?=`) is overridden here with `override`, which its later assignments cannot undo.
export PLATFORM = asap7
export DESIGN_NAME = {{ top }}
export DESIGN_NICKNAME = {{ nickname }}
export VERILOG_FILES = {{ verilog }}
export SDC_FILE = {{ sdc }}
export CORE_UTILIZATION = {{ utilization }}
export PLACE_DENSITY = {{ place_density }}
{% if ours %}

# Only our library is read: the platform appends $(CORNER)_$(LIB_MODEL)_LIB_FILES to
# LIB_FILES (setting LIB_FILES here would add the shipped files beside ours, and ABC then
# asserts on the duplicate cells), and takes VOLTAGE and TEMPERATURE from the same corner.
export ASAP7_USE_VT = {{ vt }}
export LIB_MODEL = NLDM
export CORNER = LV
export LV_NLDM_LIB_FILES = {{ liberty|join(" ") }}
export LV_VOLTAGE = {{ voltage }}
export LV_TEMPERATURE = {{ temperature }}

# The RC corner the flow estimates (setRC) and extracts (OpenRCX) with: the platform's own,
# named here so that the spec (spec.toml [flow.rc.{{ rc_corner }}]) can be held to it.
override export SET_RC_TCL = $(PLATFORM_DIR)/{{ set_rc_tcl }}
override export RCX_RULES = $(PLATFORM_DIR)/{{ rcx_rules }}

# DONT_USE: the platform LEF's logic cells that our library lacks ({{ dont_use|length }}); the
# platform's own list (*x1p*, *xp*, SDF*, ICG*) would drop most of our cells.
override export DONT_USE_CELLS = {{ dont_use|join(" ") }}

# Buffer cell of our library ({{ buffer_note }}): ABC's driver, synthesis' minimum buffer,
# the hold buffer; ABC's load is the SDC's output load.
export ABC_DRIVER_CELL = {{ buffer }}
override export ABC_LOAD_IN_FF = {{ load }}
export MIN_BUF_CELL_AND_PORTS = {{ buffer }} {{ buffer_in }} {{ buffer_out }}
export HOLD_BUF_CELL = {{ buffer }}

# Adder map: {{ adder_note }}
export ADDER_MAP_FILE = {{ adder_map }}

# Tie cells: {{ tie_note }}
{% if tie %}
export TIEHI_CELL_AND_PORT = {{ tie.hi }}
export TIELO_CELL_AND_PORT = {{ tie.lo }}
{% else %}
export SKIP_REPAIR_TIE_FANOUT = 1
{% endif %}
{% else %}

# Baseline: the platform's shipped libraries at its typical corner ({{ baseline_corner }}),
# with all its own defaults (DONT_USE_CELLS, adder map, buffers, tie cells).
export CORNER = {{ baseline_corner }}
{% endif %}
