// Input-charge bench deck
#include "spice/bench.h"

#include <algorithm>
#include <map>
#include <sstream>
#include <stdexcept>
#include <utility>

#include "spice/deck.h"
#include "spice/models.h"
#include "util/text.h"

namespace probecap::spice {

namespace {

const std::map<std::string, std::string>& supply_nodes() {
    static const std::map<std::string, std::string> nodes = {
        {"VPWR", "vpwr"}, {"VGND", "vgnd"}, {"VPB", "vpb"}, {"VNB", "vnb"}};
    return nodes;
}

// Write deck numbers with twelve digits, so that sums such as lead + ramp carry no binary
// rounding into the deck text and its cache key.
std::string deck_number(double value) { return text::number(value, 12); }

std::string pwl(const std::vector<std::pair<double, double>>& points) {
    std::string out = "pwl(";
    for (std::size_t k = 0; k < points.size(); ++k)
        out += (k ? " " : "") + deck_number(points[k].first) + " " + deck_number(points[k].second);
    return out + ")";
}

double positive_seconds(double nanoseconds, const char* key) {
    if (!(nanoseconds > 0))
        throw std::invalid_argument("bench." + std::string(key) + " is " + text::number(nanoseconds, 6) +
                                    ", and must be positive");
    return nanoseconds * 1e-9;
}

}  // namespace

double slowest_ramp(const std::vector<kit::CornerRecord>& records) {
    if (records.empty()) throw std::invalid_argument("slowest ramp: no corner record");
    double slowest = 0;
    for (const auto& record : records)
        slowest = std::max({slowest, record.rise_ramp_seconds(), record.fall_ramp_seconds()});
    return slowest;
}

BenchTiming bench_timing(const kit::CornerRecord& record, const BenchSettings& settings, double slowest) {
    BenchTiming timing;
    timing.rise_ramp = record.rise_ramp_seconds();
    timing.fall_ramp = record.fall_ramp_seconds();
    if (!(slowest >= std::max(timing.rise_ramp, timing.fall_ramp)))
        throw std::invalid_argument("bench: slowest ramp " + text::number(slowest, 6) + " s is shorter than the " +
                                    record.library + " " + record.corner + " ramp");
    timing.slowest_ramp = slowest;

    timing.lead = positive_seconds(settings.lead_ns, "lead_ns");
    timing.settle = positive_seconds(settings.settle_ns, "settle_ns");
    timing.tail = positive_seconds(settings.tail_ns, "tail_ns");
    timing.release = positive_seconds(settings.release_ns, "release_ns");
    timing.pulse_width = positive_seconds(settings.pulse_width_ns, "pulse_width_ns");
    if (!(settings.max_step_per_ramp > 0 && settings.max_step_per_ramp < 1))
        throw std::invalid_argument("bench.max_step_per_ramp is " + text::number(settings.max_step_per_ramp, 6) +
                                    ", and must lie between 0 and 1");
    timing.max_step = settings.max_step_per_ramp * std::min(timing.rise_ramp, timing.fall_ramp);
    return timing;
}

bool runs_as_sequence(const measure::BenchCase& bench_case, const kit::KitCell& cell) {
    return !cell.state_groups.empty() || !bench_case.side_waves.empty();
}

std::string side_waveform(const std::string& name, const BenchTiming& timing, double supply) {
    if (name == "release")
        return pwl({{0, 0},
                    {timing.release, 0},
                    {timing.release + timing.rise_ramp, supply},
                    {timing.sequence_stop(), supply}});
    if (name == "pulse") {
        const double top = timing.pulse_start() + timing.rise_ramp;
        const double drop = top + timing.pulse_width;
        return pwl({{0, 0},
                    {timing.pulse_start(), 0},
                    {top, supply},
                    {drop, supply},
                    {drop + timing.fall_ramp, 0},
                    {timing.sequence_stop(), 0}});
    }
    throw std::runtime_error("bench: unknown side waveform " + name);
}

BenchDeck build_input_charge_deck(const std::string& template_text, const kit::Subcircuit& netlist,
                                  const kit::KitCell& cell, const kit::CornerRecord& record,
                                  const std::vector<measure::BenchCase>& cases,
                                  const BenchTiming& timing, const std::string& models, ModelLoading loading,
                                  EdgeSet edges) {
    if (cases.empty()) throw std::invalid_argument("bench: no case for " + cell.name);

    BenchDeck deck;
    deck.timing = timing;
    deck.supply = record.supply("VPWR");
    const double vdd = deck.supply;

    // map supply pins to the bench's nets
    std::map<std::string, std::string> pg_node;
    for (const auto& pg : cell.pg_pins) {
        auto found = supply_nodes().find(pg.voltage_name);
        if (found == supply_nodes().end())
            throw std::runtime_error("bench: " + cell.name + " pin " + pg.name + " has supply " +
                                     pg.voltage_name + ", which the bench does not drive");
        pg_node[pg.name] = found->second;
    }

    // source waveforms
    const double edge = timing.edge_start();
    const double single_stop = timing.single_stop();
    const std::string rising = pwl({{0, 0}, {edge, 0}, {edge + timing.rise_ramp, vdd}, {single_stop, vdd}});
    const std::string falling = pwl({{0, vdd}, {edge, vdd}, {edge + timing.fall_ramp, 0}, {single_stop, 0}});
    const std::string sequence = pwl({{0, 0},
                                      {timing.rise_start(), 0},
                                      {timing.rise_start() + timing.rise_ramp, vdd},
                                      {timing.fall_start(), vdd},
                                      {timing.fall_start() + timing.fall_ramp, 0},
                                      {timing.sequence_stop(), 0}});

    std::ostringstream instances;
    std::ostringstream vectors;
    bool any_sequence = false;

    // Write one instance with its source and side waveforms, and return its probe.
    const auto add_instance = [&](const measure::BenchCase& bench_case, const std::string& prefix,
                                  const std::string& source_pwl, const std::string& note,
                                  const std::map<std::string, bool>& expected) {
        const std::string driven = prefix + "_" + text::lower(bench_case.pin);
        const std::string source = "v" + prefix;

        instances << "* " << bench_case.label << note << "\n";
        instances << source << " " << driven << " 0 " << source_pwl << "\n";
        instances << "x" << prefix;
        for (const auto& port : netlist.ports) {
            if (auto pg = pg_node.find(port); pg != pg_node.end()) {
                instances << " " << pg->second;
            } else if (port == bench_case.pin) {
                instances << " " << driven;
            } else if (auto side = bench_case.side.find(port); side != bench_case.side.end()) {
                instances << " " << (side->second ? "vpwr" : "vgnd");
            } else if (bench_case.side_waves.count(port)) {
                instances << " " << prefix << "_" << text::lower(port);
            } else {
                if (cell.pin(port).direction == "input")
                    throw std::runtime_error("bench: input " + port + " of " + cell.name +
                                             " has no value in case " + bench_case.label);
                instances << " " << prefix << "_" << text::lower(port);
            }
        }
        instances << " " << netlist.name << "\n";

        for (const auto& [pin, wave] : bench_case.side_waves)
            instances << "v" << prefix << "_" << text::lower(pin) << " " << prefix << "_" << text::lower(pin)
                      << " 0 " << side_waveform(wave, timing, vdd) << "\n";

        EdgeProbe probe{"v(" + driven + ")", "i(" + source + ")", 0, {}};
        vectors << (vectors.tellp() > 0 ? " " : "") << probe.voltage << " " << probe.current;
        for (const auto& [output, level] : expected) {
            probe.outputs[output] = "v(" + prefix + "_" + text::lower(output) + ")";
            vectors << " " << probe.outputs[output];
        }
        return probe;
    };

    // one instance per sequence, one per edge otherwise
    for (std::size_t index = 0; index < cases.size(); ++index) {
        const auto& bench_case = cases[index];
        const std::string prefix = "c" + std::to_string(index);
        BenchProbe probe;
        if (runs_as_sequence(bench_case, cell)) {
            std::map<std::string, bool> expected = bench_case.expect_at_rise;
            expected.insert(bench_case.expect_at_fall.begin(), bench_case.expect_at_fall.end());
            const EdgeProbe both = add_instance(bench_case, prefix, sequence, ", rise then fall", expected);
            probe.rise = both;
            probe.fall = both;
            probe.rise.start = timing.rise_start();
            probe.fall.start = timing.fall_start();
            any_sequence = true;
        } else {
            if (edges != EdgeSet::fall)
                probe.rise = add_instance(bench_case, prefix + "r", rising, ", rise from DC", bench_case.expect_at_rise);
            if (edges != EdgeSet::rise)
                probe.fall = add_instance(bench_case, prefix + "f", falling, ", fall from DC", bench_case.expect_at_fall);
            probe.rise.start = edge;
            probe.fall.start = edge;
        }
        deck.probes.push_back(probe);
    }

    const double stop = any_sequence ? timing.sequence_stop() : single_stop;
    // Write the section's lines out, because ngspice took 12 s to load it through .lib
    // and 1.3 s through its own lines.
    const std::string model_lines = loading == ModelLoading::lib_call
                                        ? ".lib \"" + models + "\" " + record.model_section + "\n"
                                        : model_section_lines(models, record.model_section);
    deck.body = expand_template(template_text, {
        {"MODELS", models},
        {"SECTION", record.model_section},
        {"MODEL_LINES", model_lines},
        {"TEMPERATURE", deck_number(record.temperature)},
        {"NETLIST", netlist.text},
        {"VPWR", deck_number(record.supply("VPWR"))},
        {"VGND", deck_number(record.supply("VGND"))},
        {"VPB", deck_number(record.supply("VPB"))},
        {"VNB", deck_number(record.supply("VNB"))},
        {"INSTANCES", instances.str()},
        {"STEP", deck_number(timing.max_step)},
        {"STOP", deck_number(stop)},
        {"MAX_STEP", deck_number(timing.max_step)},
        {"VECTORS", vectors.str()},
    });
    return deck;
}

}  // namespace probecap::spice
