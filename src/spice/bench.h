// Input-charge bench deck
#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/cell_info.h"
#include "kit/corner.h"
#include "kit/netlist.h"
#include "measure/vectors.h"

namespace probecap::spice {

struct BenchTiming {
    double lead = 0;        // s, before the rising edge
    double rise_ramp = 0;   // s, full swing
    double settle = 0;      // s, high between the edges
    double fall_ramp = 0;
    double tail = 0;        // s, low after the falling edge
    double max_step = 0;

    double rise_start() const { return lead; }
    double fall_start() const { return lead + rise_ramp + settle; }
    double stop() const { return fall_start() + fall_ramp + tail; }
};

struct BenchSettings {
    double lead_ns = 0.1;
    double settle_ns = 1.5;
    double tail_ns = 1.0;
    double max_step_per_ramp = 0.01;
    // decks with side waveforms
    double prelude_ns = 1.0;      // lead before the measured rising edge
    double release_ns = 0.3;      // a release waveform starts rising here
    double pulse_delay_ns = 0.3;  // a pulse starts this long after the rising edge ends
    double pulse_width_ns = 0.5;
};

// With side waveforms, the lead is the prelude, so that a release settles before the edge.
BenchTiming bench_timing(const kit::CornerRecord& record, const BenchSettings& settings,
                         bool with_side_waveforms = false);

struct BenchProbe {
    std::string voltage;    // v(c0_a)
    std::string current;    // i(vc0)
    std::map<std::string, std::string> outputs;  // output pin to its vector, where a level is expected
};

struct BenchDeck {
    std::string body;                 // deck without its title line
    std::vector<BenchProbe> probes;   // one per case, in case order
    BenchTiming timing;
    double supply = 0;                // V, swing of every driven pin
};

// PWL of a side pin's named waveform (release or pulse); throws on another name or
// when a pulse does not end before the falling edge.
std::string side_waveform(const std::string& name, const BenchTiming& timing,
                          const BenchSettings& settings, double supply);

// One instance of the cell per case, each driven pin by its own PWL source that rises,
// holds, falls and holds again. Side inputs are tied to the supply nets and outputs are
// left open.
BenchDeck build_input_charge_deck(const std::string& template_text, const kit::Subcircuit& netlist,
                                  const kit::KitCell& cell, const kit::CornerRecord& record,
                                  const std::vector<measure::BenchCase>& cases,
                                  const BenchTiming& timing, const BenchSettings& settings,
                                  const std::string& models);

}  // namespace probecap::spice
