export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/lib/slow.lib
export FAST_LIB_FILES ?= $(PDK_ROOT)/lib/fast.lib
