# Corner crossings, run by hand outside CI

CROSSINGS_CONFIG := sweeps/crossings.toml
CROSSINGS_DIR := build/crossings
CROSSINGS_JOBS ?= 1

# Every corner of the crossings file; the locked corners live in the included file
crossings_all_corners := $(shell awk -F'"' '/^\[\[corner\]\]/ {corner = 1} corner && /^name *=/ {print $$2; corner = 0}' $(CROSSINGS_CONFIG))
CROSSINGS_CORNERS ?= $(crossings_all_corners)
CROSSINGS_CHANNEL_CORNERS ?= $(crossings_all_corners)

# Shortest bench of each block: preamp_core (and its noise), integ1 with its OTA, integ2, bias
CROSSINGS_BENCHES := preamp_ac preamp_noise preamp_loop int1_loop int2_loop bias_startup

# comparator, clockgen and testmux are only in the whole-channel test bench
CROSSINGS_CHANNEL_BENCHES := test

crossings_at_bias_startup := --at ramp_us=0,1,1000
crossings_at_test := --at vtest=0.2

crossings_short_runs := $(foreach corner,$(CROSSINGS_CORNERS),$(foreach bench,$(CROSSINGS_BENCHES),$(CROSSINGS_DIR)/short/$(bench).$(corner).txt))
crossings_channel_runs := $(foreach corner,$(CROSSINGS_CHANNEL_CORNERS),$(foreach bench,$(CROSSINGS_CHANNEL_BENCHES),$(CROSSINGS_DIR)/channel/$(bench).$(corner).txt))

.PHONY: crossings crossings-channel crossings-short-runs crossings-channel-runs

# Each target starts from an empty folder, so its table holds only the runs it made.
crossings: deps extract
	rm -rf $(CROSSINGS_DIR)/short
	$(MAKE) --no-print-directory -j$(CROSSINGS_JOBS) crossings-short-runs
	@awk -v benches='$(CROSSINGS_BENCHES)' -v corners='$(CROSSINGS_CORNERS)' -v dir=$(CROSSINGS_DIR)/short \
	  "$$CROSSINGS_TABLE" signoff/channel.limits.toml signoff/channel.toml | tee $(CROSSINGS_DIR)/short/summary.txt; \
	  exit $${PIPESTATUS[0]}

crossings-channel: deps rtl extract
	rm -rf $(CROSSINGS_DIR)/channel
	$(MAKE) --no-print-directory -j$(CROSSINGS_JOBS) crossings-channel-runs
	@awk -v benches='$(CROSSINGS_CHANNEL_BENCHES)' -v corners='$(CROSSINGS_CHANNEL_CORNERS)' -v dir=$(CROSSINGS_DIR)/channel \
	  "$$CROSSINGS_TABLE" signoff/channel.limits.toml signoff/channel.toml | tee $(CROSSINGS_DIR)/channel/summary.txt; \
	  exit $${PIPESTATUS[0]}

crossings-short-runs: $(crossings_short_runs)

crossings-channel-runs: $(crossings_channel_runs)

# One bench at one corner, BENCH.CORNER.txt. A failed run still leaves its file, with
# the exit status, so the other runs go on and the table shows the failure.
crossings_bench = $(firstword $(subst ., ,$(notdir $*)))
crossings_corner = $(word 2,$(subst ., ,$(notdir $*)))

$(CROSSINGS_DIR)/%.txt:
	@mkdir -p $(@D)
	@echo "crossings: $(crossings_bench) at $(crossings_corner)"
	@TIMEFORMAT='cpu = %U s user, %S s system, wall %R s'; \
	{ time $(SIGNOFF) sim $(CROSSINGS_CONFIG) $(crossings_bench) --corner $(crossings_corner) \
	    --samples 0 -j 1 $(crossings_at_$(crossings_bench)) --out $(CROSSINGS_DIR)/$* > $@.part 2>&1; \
	  echo "exit = $$?" >> $@.part; } 2>> $@.part; \
	mv $@.part $@

# Table of every row against its limit at each corner, from the limits in the
# configuration and the row lines that signoff printed. It exits 1 when any row is
# missed or has no figure.
define crossings_table_awk
function flush(    part) {
    if (inspec && name != "" && figure != "" && !sampled) {
        split(figure, part, ".")
        if (part[1] in wanted) {
            rows++
            row[rows] = name
            bench[rows] = part[1]
            label[rows] = unit != "" ? name " (" unit ")" : name
            if (low != "" && high != "")
                limit[rows] = low " to " high
            else
                limit[rows] = low != "" ? "at least " low : "at most " high
        }
    }
    name = figure = low = high = unit = ""
    sampled = 0
}

BEGIN {
    benchcount = split(benches, benchlist, " ")
    for (i = 1; i <= benchcount; i++)
        wanted[benchlist[i]] = 1
    cornercount = split(corners, cornerlist, " ")
}

/^\[/ {
    flush()
    inspec = ($0 ~ /^\[\[spec\]\]/)
    next
}

inspec && /^[a-z_]+ *=/ {
    value = $0
    sub(/^[^=]*= */, "", value)
    gsub(/"/, "", value)
    if ($1 == "name") name = value
    if ($1 == "figure") figure = value
    if ($1 == "min") low = value
    if ($1 == "max") high = value
    if ($1 == "unit") unit = value
    if ($1 == "samples") sampled = 1
}

END {
    flush()
    if (rows == 0) {
        print "crossings: no row of the configuration uses " benches
        exit 1
    }

    # signoff's lines, one file a run
    for (b = 1; b <= benchcount; b++) {
        for (c = 1; c <= cornercount; c++) {
            file = dir "/" benchlist[b] "." cornerlist[c] ".txt"
            key = benchlist[b] SUBSEP cornerlist[c]
            while ((getline line < file) > 0) {
                ran[key] = 1
                if (line ~ /^exit = /)
                    status[key] = substr(line, 8)
                if (line ~ /^cpu = /)
                    cpu[key] = substr(line, 7)
                if (line !~ /^row [a-z0-9_]+, /)
                    continue
                rowname = substr(line, 5, index(line, ",") - 5)
                verdict = substr(line, index(line, ",") + 2)
                if (verdict ~ /^(met|missed) /) {
                    figure = substr(verdict, index(verdict, ": ") + 2)
                    split(figure, word, " ")
                    if (word[1] !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/)
                        continue
                    result[rowname, cornerlist[c]] = sprintf("%.4g", word[1]) (verdict ~ /^missed/ ? " missed" : "")
                }
            }
            close(file)
        }
    }

    # figure against limit
    width = 26
    printf "%-" width "s %-12s", "Row", "Limit"
    for (c = 1; c <= cornercount; c++)
        printf " %-13s", cornerlist[c]
    printf "\n"
    bad = 0
    for (r = 1; r <= rows; r++) {
        printf "%-" width "s %-12s", label[r], limit[r]
        for (c = 1; c <= cornercount; c++) {
            if (!((bench[r], cornerlist[c]) in ran))
                cell = "no run"
            else if ((row[r], cornerlist[c]) in result)
                cell = result[row[r], cornerlist[c]]
            else
                cell = "no figure"
            if (cell !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/)
                bad++
            printf " %-13s", cell
        }
        printf "\n"
    }

    # runs
    printf "\n%-28s %-6s %s\n", "Run", "Exit", "Time"
    for (b = 1; b <= benchcount; b++)
        for (c = 1; c <= cornercount; c++) {
            key = benchlist[b] SUBSEP cornerlist[c]
            printf "%-28s %-6s %s\n", benchlist[b] "." cornerlist[c], \
                key in status ? status[key] : "none", key in cpu ? cpu[key] : "not timed"
        }

    if (bad > 0) {
        printf "\ncrossings: %d of %d figures missed or missing\n", bad, rows * cornercount
        exit 1
    }
}
endef
export CROSSINGS_TABLE := $(value crossings_table_awk)
