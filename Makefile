BUILD := build

.PHONY: all rtl clean

all: rtl

rtl: $(BUILD)/rtl/okatune_search.vvp

$(BUILD)/rtl/okatune_search.vvp: rtl/okatune_search.sv rtl/okatune_search_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s okatune_search_cosim -o $@ $^

clean:
	rm -rf $(BUILD)

.PHONY: logic-bench
logic-bench: $(BUILD)/rtl/okatune_search_tb.vvp
	vvp -n $<

$(BUILD)/rtl/okatune_search_tb.vvp: tests/logic/okatune_search_tb.sv rtl/okatune_search.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s okatune_search_tb -o $@ $^

# the project's test command: every configuration whole, side by side, then the open items
.PHONY: check
check: rtl
	@mkdir -p $(BUILD)/check
	@pids=""; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		name=$$(basename $$config .toml); \
		( signoff run $$config > $(BUILD)/check/$$name.log 2>&1; echo $$? > $(BUILD)/check/$$name.status ) & \
		pids="$$pids $$!"; \
	done; \
	wait $$pids; \
	status=0; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		name=$$(basename $$config .toml); \
		cat $(BUILD)/check/$$name.log; \
		[ "$$(cat $(BUILD)/check/$$name.status)" = 0 ] || status=1; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status
