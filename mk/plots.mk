PLOTS_RUN ?= build/signoff/readout-extracted
PLOTS_BUILD := build/plots
PLOTS := $(patsubst plots/%.gp,doc/plot_%.png,$(wildcard plots/*.gp))
GNUPLOT ?= gnuplot

.PHONY: plots plots-gnuplot

plots: layout-png $(PLOTS)

plots-gnuplot:
	command -v $(GNUPLOT) >/dev/null || (apt-get update -qq && apt-get install -y -qq --no-install-recommends gnuplot-nox)

# the run folder is a variable, so every picture is drawn again on each call;
# a failed step leaves no picture behind rather than an old or empty one
doc/plot_%.png: plots/%.gp plots/prepare.tcl plots-gnuplot
	rm -f $@ $@.part
	tclsh plots/prepare.tcl $* $(PLOTS_RUN) $(PLOTS_BUILD)
	$(GNUPLOT) -e "output = '$@.part'" $(PLOTS_BUILD)/$*.vars plots/$*.gp
	mv $@.part $@
