// Input-charge bench deck
#include "spice/bench.h"

#include <algorithm>
#include <cstdio>
#include <cctype>
#include <map>
#include <sstream>
#include <stdexcept>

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

}  // namespace

BenchTiming bench_timing(const kit::CornerRecord& record, const BenchSettings& settings,
                         bool with_side_waveforms) {
    BenchTiming timing;
    timing.lead = (with_side_waveforms ? settings.prelude_ns : settings.lead_ns) * 1e-9;
    timing.rise_ramp = record.rise_ramp_seconds();
    timing.settle = settings.settle_ns * 1e-9;
    timing.fall_ramp = record.fall_ramp_seconds();
    timing.tail = settings.tail_ns * 1e-9;
    timing.max_step = settings.max_step_per_ramp * std::min(timing.rise_ramp, timing.fall_ramp);
    if (!(timing.lead > 0 && timing.settle > 0 && timing.tail > 0 && timing.max_step > 0))
        throw std::invalid_argument("bench timing: lead, settle, tail and step must be positive");
    return timing;
}

std::string side_waveform(const std::string& name, const BenchTiming& timing,
                          const BenchSettings& settings, double supply) {
    std::ostringstream pwl;
    const std::string vdd = text::number(supply, 12);
    if (name == "release") {
        const double start = settings.release_ns * 1e-9;
        if (!(start + timing.rise_ramp < timing.rise_start()))
            throw std::runtime_error("bench: a release must end before the measured edge");
        pwl << "pwl(0 0 " << text::number(start, 12) << " 0 " << text::number(start + timing.rise_ramp, 12) << " " << vdd
            << " " << text::number(timing.stop(), 12) << " " << vdd << ")";
    } else if (name == "pulse") {
        const double start = timing.rise_start() + timing.rise_ramp + settings.pulse_delay_ns * 1e-9;
        const double top = start + timing.rise_ramp;
        const double drop = top + settings.pulse_width_ns * 1e-9;
        const double end = drop + timing.fall_ramp;
        if (!(end < timing.fall_start()))
            throw std::runtime_error("bench: a pulse must end before the measured falling edge");
        pwl << "pwl(0 0 " << text::number(start, 12) << " 0 " << text::number(top, 12) << " " << vdd << " "
            << text::number(drop, 12) << " " << vdd << " " << text::number(end, 12) << " 0 " << text::number(timing.stop(), 12)
            << " 0)";
    } else {
        throw std::runtime_error("bench: unknown side waveform " + name);
    }
    return pwl.str();
}

BenchDeck build_input_charge_deck(const std::string& template_text, const kit::Subcircuit& netlist,
                                  const kit::KitCell& cell, const kit::CornerRecord& record,
                                  const std::vector<measure::BenchCase>& cases,
                                  const BenchTiming& timing, const BenchSettings& settings,
                                  const std::string& models) {
    if (cases.empty()) throw std::invalid_argument("bench: no case for " + cell.name);

    BenchDeck deck;
    deck.timing = timing;
    deck.supply = record.supply("VPWR");

    // map supply pins to the bench's nets
    std::map<std::string, std::string> pg_node;
    for (const auto& pg : cell.pg_pins) {
        auto found = supply_nodes().find(pg.voltage_name);
        if (found == supply_nodes().end())
            throw std::runtime_error("bench: " + cell.name + " pin " + pg.name + " has supply " +
                                     pg.voltage_name + ", which the bench does not drive");
        pg_node[pg.name] = found->second;
    }

    // source waveform, the same for every case
    const double vdd = deck.supply;
    std::ostringstream pwl;
    pwl << "pwl(0 0 " << text::number(timing.rise_start(), 12) << " 0 "
        << text::number(timing.rise_start() + timing.rise_ramp, 12) << " " << text::number(vdd, 12) << " "
        << text::number(timing.fall_start(), 12) << " " << text::number(vdd, 12) << " "
        << text::number(timing.fall_start() + timing.fall_ramp, 12) << " 0 "
        << text::number(timing.stop(), 12) << " 0)";

    // one instance per case
    std::ostringstream instances;
    std::ostringstream vectors;
    for (std::size_t index = 0; index < cases.size(); ++index) {
        const auto& bench_case = cases[index];
        const std::string prefix = "c" + std::to_string(index);
        const std::string driven = prefix + "_" + text::lower(bench_case.pin);
        const std::string source = "v" + prefix;

        instances << "* " << bench_case.label << "\n";
        instances << source << " " << driven << " 0 " << pwl.str() << "\n";
        instances << "x" << prefix;
        for (const auto& port : netlist.ports) {
            if (auto pg = pg_node.find(port); pg != pg_node.end()) {
                instances << " " << pg->second;
            } else if (port == bench_case.pin) {
                instances << " " << driven;
            } else if (auto side = bench_case.side.find(port); side != bench_case.side.end()) {
                instances << " " << (side->second ? "vpwr" : "vgnd");
            } else if (auto wave = bench_case.side_waves.find(port); wave != bench_case.side_waves.end()) {
                instances << " " << prefix << "_" << text::lower(port);
            } else {
                const auto& pin = cell.pin(port);
                if (pin.direction == "input")
                    throw std::runtime_error("bench: input " + port + " of " + cell.name +
                                             " has no value in case " + bench_case.label);
                instances << " " << prefix << "_" << text::lower(port);
            }
        }
        instances << " " << netlist.name << "\n";

        // side pins on their own waveforms
        for (const auto& [pin, wave] : bench_case.side_waves)
            instances << "v" << prefix << "_" << text::lower(pin) << " " << prefix << "_" << text::lower(pin) << " 0 "
                      << side_waveform(wave, timing, settings, vdd) << "\n";

        BenchProbe probe{"v(" + driven + ")", "i(" + source + ")", {}};
        vectors << (index ? " " : "") << probe.voltage << " " << probe.current;
        for (const auto* expected : {&bench_case.expect_at_rise, &bench_case.expect_at_fall})
            for (const auto& [output, level] : *expected) {
                if (probe.outputs.count(output)) continue;
                probe.outputs[output] = "v(" + prefix + "_" + text::lower(output) + ")";
                vectors << " " << probe.outputs[output];
            }
        deck.probes.push_back(probe);
    }

    deck.body = expand_template(template_text, {
        {"MODELS", models},
        {"SECTION", record.model_section},
        {"MODEL_LINES", model_section_lines(models, record.model_section)},
        {"TEMPERATURE", text::number(record.temperature, 12)},
        {"NETLIST", netlist.text},
        {"VPWR", text::number(record.supply("VPWR"), 12)},
        {"VGND", text::number(record.supply("VGND"), 12)},
        {"VPB", text::number(record.supply("VPB"), 12)},
        {"VNB", text::number(record.supply("VNB"), 12)},
        {"INSTANCES", instances.str()},
        {"STEP", text::number(timing.max_step, 12)},
        {"STOP", text::number(timing.stop(), 12)},
        {"MAX_STEP", text::number(timing.max_step, 12)},
        {"VECTORS", vectors.str()},
    });
    return deck;
}

}  // namespace probecap::spice
