BUILD     := build
CMAKE_DIR := $(BUILD)/cmake
SHELL_BIN := $(CMAKE_DIR)/wuwiredelay
JOBS      ?= $(shell nproc)
CORNER    ?= tt
CELLS     := sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__dfrtp_4

.PHONY: all build extract sample lib gate unit check signoff clean

all: build

build:
	cmake -S . -B $(CMAKE_DIR) -G Ninja -DCMAKE_BUILD_TYPE=Release
	cmake --build $(CMAKE_DIR) -j $(JOBS)

# the netlists sign-off simulates: kit layout with C parasitics
extract:
	signoff extract signoff/wuwiredelay.toml $(CELLS) --to $(BUILD)/extracted

# main job: the CI sample at tt into build/
sample: build extract
	$(SHELL_BIN) tcl/charz.tcl tt $(JOBS)
	$(MAKE) gate CORNER=tt

gate:
	$(SHELL_BIN) tcl/gate.tcl $(CORNER)
	tests/map/map_dfrtp.sh $(BUILD)/lib/$(CORNER)/wuwiredelay_$(CORNER).lib

# full library of a corner, copied to the committed lib/ and verilog/
lib: build extract
	$(SHELL_BIN) tcl/charz.tcl $(CORNER) $(JOBS)
	$(MAKE) gate CORNER=$(CORNER)
	mkdir -p lib/$(CORNER)
	cp $(BUILD)/lib/$(CORNER)/*.lib lib/$(CORNER)/
	if [ "$(CORNER)" = tt ]; then mkdir -p verilog && cp $(BUILD)/verilog/*.v verilog/; fi

unit: build
	cd $(CMAKE_DIR) && ctest --output-on-failure -j $(JOBS)

signoff:
	signoff run signoff/wuwiredelay.toml -j $(JOBS)

check: unit sample
	$(MAKE) signoff

clean:
	rm -rf $(BUILD)
