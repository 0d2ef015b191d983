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

// [bench] of config/probecap.toml
struct BenchSettings {
    double lead_ns = 0.1;            // ahead of an edge that starts from its DC point
    double settle_ns = 1.5;          // after each ramp of a sequence
    double tail_ns = 1.0;            // after the last ramp
    double max_step_per_ramp = 0.01;
    double release_ns = 0.3;         // a release waveform starts rising here
    double pulse_width_ns = 0.5;     // high time of a pulse
};

// Event times in seconds. A sequence is laid out in slots of the slowest ramp of the
// run, so that a slower library or corner stretches it instead of overlapping it.
struct BenchTiming {
    double rise_ramp = 0;     // this library's full-swing ramps
    double fall_ramp = 0;
    double slowest_ramp = 0;  // slowest full-swing ramp of the run, either edge
    double lead = 0;
    double settle = 0;
    double tail = 0;
    double release = 0;
    double pulse_width = 0;
    double max_step = 0;

    // edges from their own DC point
    double edge_start() const { return lead; }
    double single_stop() const { return lead + slowest_ramp + tail; }

    // a sequence: release, rise, pulse, fall
    double release_end() const { return release + slowest_ramp; }
    double rise_start() const { return release_end() + settle; }
    double pulse_start() const { return rise_start() + slowest_ramp + settle; }
    double pulse_end() const { return pulse_start() + 2 * slowest_ramp + pulse_width; }
    double fall_start() const { return pulse_end() + settle; }
    double sequence_stop() const { return fall_start() + slowest_ramp + tail; }
};

// Slowest full-swing ramp over the records, either edge; throws on an empty list.
double slowest_ramp(const std::vector<kit::CornerRecord>& records);

// Throws std::invalid_argument naming the [bench] key of a value that is not positive,
// or when the slowest ramp is shorter than this record's own.
BenchTiming bench_timing(const kit::CornerRecord& record, const BenchSettings& settings, double slowest);

// A case runs as a sequence when its cell stores state or a side pin follows a waveform.
// Every other case has one instance per edge, each starting from its DC point.
bool runs_as_sequence(const measure::BenchCase& bench_case, const kit::KitCell& cell);

// Vectors of one measured edge
struct EdgeProbe {
    std::string voltage;   // v(c0r_a)
    std::string current;   // i(vc0r)
    double start = 0;      // s, the source leaves its rail
    std::map<std::string, std::string> outputs;  // output pin to its vector, where a level is expected
};

struct BenchProbe {
    EdgeProbe rise;
    EdgeProbe fall;
};

struct BenchDeck {
    std::string body;                 // deck without its title line
    std::vector<BenchProbe> probes;   // one per case, in case order
    BenchTiming timing;
    double supply = 0;                // V, swing of every driven pin
};

// PWL of a side pin's named waveform (release or pulse); throws on another name.
std::string side_waveform(const std::string& name, const BenchTiming& timing, double supply);

// How a deck reads the model section: its lines written out, or a .lib call
enum class ModelLoading { section_lines, lib_call };

// Edges that get an instance of their own; a sequence always has its one instance
enum class EdgeSet { both, rise, fall };

// Instances of the cell with side inputs tied to the supply nets and outputs left open,
// each driven pin by its own PWL source.
BenchDeck build_input_charge_deck(const std::string& template_text, const kit::Subcircuit& netlist,
                                  const kit::KitCell& cell, const kit::CornerRecord& record,
                                  const std::vector<measure::BenchCase>& cases,
                                  const BenchTiming& timing, const std::string& models,
                                  ModelLoading loading = ModelLoading::section_lines,
                                  EdgeSet edges = EdgeSet::both);

}  // namespace probecap::spice
