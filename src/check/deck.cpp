// Decks of the direct check
#include "check/deck.h"

#include <algorithm>
#include <fstream>
#include <set>
#include <sstream>

#include "app/commands.h"
#include "check/common.h"
#include "spice/runner.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace probecap::check {

namespace {

// Deck timing around the two ramps
constexpr double lead_seconds = 0.2e-9;
constexpr double high_seconds = 2e-9;
constexpr double tail_seconds = 1e-9;
constexpr double steps_per_ramp = 100;

// Side waveforms
constexpr double release_seconds = 0.2e-9;
constexpr double released_lead_seconds = 1.5e-9;
constexpr double pulse_gap_seconds = 1e-9;
constexpr double pulse_top_seconds = 1e-9;

const char* const supply_nets[] = {"VPWR", "VGND", "VPB", "VNB"};

bool is_supply(const std::string& port) {
    return std::find(std::begin(supply_nets), std::end(supply_nets), port) != std::end(supply_nets);
}

std::string pwl_text(const std::vector<std::pair<double, double>>& points) {
    std::string text = "pwl(";
    for (const auto& [time, voltage] : points)
        text += (text.size() > 4 ? " " : "") + text::number(time, 12) + " " + text::number(voltage, 12);
    return text + ")";
}

std::string unquote(const std::string& text) {
    if (text.size() >= 2 && (text.front() == '"' || text.front() == '\'') && text.back() == text.front())
        return text.substr(1, text.size() - 2);
    return text;
}

std::string line_of(const std::string& text, std::size_t at) {
    const std::size_t end = text.find('\n', at);
    return text.substr(at, std::min<std::size_t>(end == std::string::npos ? text.size() - at : end - at, 40));
}

// Times of the measured edges and side waveforms of one deck
struct Layout {
    double rise_ramp = 0;
    double fall_ramp = 0;
    double rise_start = 0;
    double fall_start = 0;
    double pulse_start = 0;
    double pulse_top_end = 0;
    double pulse_end = 0;
    double stop = 0;
    double step = 0;
};

Layout deck_layout(const KitHeader& header, bool waves, bool sequence) {
    Layout layout;
    layout.rise_ramp = header.ramp(true);
    layout.fall_ramp = header.ramp(false);
    layout.rise_start = waves ? released_lead_seconds : lead_seconds;
    const double rise_end = layout.rise_start + layout.rise_ramp;

    // Keep a side pulse 1 ns clear of both measured edges, so that reset recovery and
    // clock-to-Q have settled. The longer high time is harmless because stored state holds.
    layout.pulse_start = rise_end + pulse_gap_seconds;
    layout.pulse_top_end = layout.pulse_start + layout.rise_ramp + pulse_top_seconds;
    layout.pulse_end = layout.pulse_top_end + layout.fall_ramp;
    layout.fall_start = waves ? layout.pulse_end + pulse_gap_seconds : rise_end + high_seconds;

    const double last_edge_end = sequence ? layout.fall_start + layout.fall_ramp
                                          : layout.rise_start + std::max(layout.rise_ramp, layout.fall_ramp);
    layout.stop = last_edge_end + tail_seconds;
    layout.step = std::min(layout.rise_ramp, layout.fall_ramp) / steps_per_ramp;
    return layout;
}

Levels edge_levels(const KitHeader& header, bool rising) {
    const double supply = header.supply("VPWR");
    const double lower = rising ? header.lower_rise : header.lower_fall;
    const double upper = rising ? header.upper_rise : header.upper_fall;
    return {lower / 100 * supply, upper / 100 * supply};
}

void write_edge_measures(std::ostringstream& measures, std::size_t index, const std::string& voltage,
                         const std::string& source, bool rising, const Levels& levels, double delay) {
    const std::string edge = rising ? "rise" : "fall";
    const double first = rising ? levels.lower : levels.upper;
    const double second = rising ? levels.upper : levels.lower;
    const std::string delayed = delay > 0 ? " td=" + text::number(delay, 12) : "";

    measures << "meas tran " << measure_name(index, edge, "t1") << " when " << voltage << "="
             << text::number(first, 12) << " " << edge << "=1" << delayed << "\n";
    measures << "meas tran " << measure_name(index, edge, "t2") << " when " << voltage << "="
             << text::number(second, 12) << " " << edge << "=1" << delayed << "\n";
    measures << "meas tran " << measure_name(index, edge, "q") << " integ i(" << source << ") from=$&"
             << measure_name(index, edge, "t1") << " to=$&" << measure_name(index, edge, "t2") << "\n";
}

}  // namespace

// Netlists

CellNetlist spice_netlist(const fs::path& spice_file, const std::string& cell_name) {
    std::istringstream lines(app::read_file(spice_file));
    std::string line;
    std::vector<std::string> header;
    bool found = false;
    while (std::getline(lines, line)) {
        std::vector<std::string> words = text::words(line);
        if (!found) {
            found = words.size() >= 2 && text::lower(words[0]) == ".subckt" && words[1] == cell_name;
            if (found) header.assign(words.begin() + 2, words.end());
            continue;
        }

        // Join continuation lines of the .subckt line
        if (words.empty() || words[0][0] != '+') break;
        words = text::words(line.substr(line.find('+') + 1));
        header.insert(header.end(), words.begin(), words.end());
    }
    if (!found) throw CheckError(spice_file.string() + " has no subcircuit " + cell_name);

    CellNetlist netlist;
    for (const auto& word : header) {
        if (word.find('=') != std::string::npos) break;
        netlist.ports.push_back(word);
    }
    if (netlist.ports.empty()) throw CheckError("subcircuit " + cell_name + " has no ports");
    netlist.text = ".include \"" + spice_file.string() + "\"\n";
    return netlist;
}

CellNetlist cdl_netlist(const fs::path& awk_script, const fs::path& cdl_file, const std::string& cell_name) {
    const spice::ProgramOutput run =
        spice::run_program({"awk", "-v", "cell=" + cell_name, "-f", awk_script.string(), cdl_file.string()});
    if (run.exit_status != 0)
        throw CheckError("awk rewrite of " + cell_name + " failed (status " + std::to_string(run.exit_status) +
                         "): " + text::trim(run.output));

    CellNetlist netlist;
    netlist.text = run.output;
    std::istringstream lines(run.output);
    std::string line;
    if (!std::getline(lines, line)) throw CheckError("awk rewrite of " + cell_name + " printed nothing");
    std::vector<std::string> words = text::words(line);
    if (words.size() < 3 || text::lower(words[0]) != ".subckt" || words[1] != cell_name)
        throw CheckError("awk rewrite of " + cell_name + " does not begin with its .SUBCKT line: " + line);
    netlist.ports.assign(words.begin() + 2, words.end());
    if (text::lower(run.output).find(".ends") == std::string::npos)
        throw CheckError("awk rewrite of " + cell_name + " has no .ENDS line");
    return netlist;
}

namespace {

// The cell's subcircuit of a file, from its .subckt line through the .ends that closes it
CellNetlist inlined_subcircuit(const fs::path& file, const std::string& cell_name) {
    std::istringstream lines(app::read_file(file));

    // find the cell's .subckt line, continuation lines included
    CellNetlist netlist;
    std::string line;
    std::vector<std::string> header;
    bool found = false;
    while (!found && std::getline(lines, line)) {
        const std::vector<std::string> words = text::words(line);
        found = words.size() >= 2 && text::lower(words[0]) == ".subckt" && words[1] == cell_name;
        if (found) header.assign(words.begin() + 2, words.end());
    }
    if (!found) throw CheckError(file.string() + " has no subcircuit " + cell_name);
    netlist.text = line + "\n";

    // copy through the .ends that closes it, past the nested device subcircuits
    int depth = 1;
    bool in_header = true;
    while (depth > 0 && std::getline(lines, line)) {
        netlist.text += line + "\n";
        const std::vector<std::string> words = text::words(line);
        if (in_header && !words.empty() && words[0][0] == '+') {
            const std::vector<std::string> more = text::words(line.substr(line.find('+') + 1));
            header.insert(header.end(), more.begin(), more.end());
            continue;
        }
        in_header = false;
        const std::string keyword = words.empty() ? "" : text::lower(words[0]);
        if (keyword == ".subckt") ++depth;
        if (keyword == ".ends") --depth;
    }
    if (depth > 0) throw CheckError("subcircuit " + cell_name + " in " + file.string() + " has no closing .ends");

    for (const auto& word : header) {
        if (word.find('=') != std::string::npos) break;
        netlist.ports.push_back(word);
    }
    if (netlist.ports.empty()) throw CheckError("subcircuit " + cell_name + " has no ports");
    return netlist;
}

}  // namespace

CellNetlist aged_netlist(const fs::path& aged_file, const std::string& cell_name) {
    if (!fs::is_regular_file(aged_file))
        throw CheckError("aged netlist " + aged_file.string() + " is missing (probecap age writes it)");
    return inlined_subcircuit(aged_file, cell_name);
}

CellNetlist extracted_netlist(const fs::path& extracted_file, const std::string& cell_name) {
    if (!fs::is_regular_file(extracted_file))
        throw CheckError("extracted netlist " + extracted_file.string() +
                         " is missing (probecap extract writes it, make extract)");
    return inlined_subcircuit(extracted_file, cell_name);
}

// Models

ModelSection model_section_lines(const fs::path& library, const std::string& section) {
    std::ifstream in(library);
    if (!in) throw CheckError("cannot read model library " + library.string());

    ModelSection result{library, section, ""};
    std::ostringstream out;
    bool inside = false;
    bool found = false;
    std::string line;
    while (std::getline(in, line)) {
        const std::vector<std::string> words = text::words(line);
        const std::string keyword = words.empty() ? "" : text::lower(words[0]);

        // Section bounds; a .lib line with a file name is a call, not a section
        if (keyword == ".lib" && words.size() == 2 && text::lower(words[1]) == text::lower(section)) {
            if (found) throw CheckError("section " + section + " appears twice in " + library.string());
            inside = found = true;
            continue;
        }
        if (!inside) continue;
        if (keyword == ".endl") {
            inside = false;
            continue;
        }

        // Inline the section with absolute includes. ngspice spent 8.7 to 12 s on a .lib
        // call of this library per deck, against about 1.3 s for the section's own lines.
        if (keyword.empty() || keyword[0] == '*') continue;
        if (keyword == ".lib")
            throw CheckError("section " + section + " of " + library.string() + " calls another section");
        if (keyword == ".include" || keyword == ".inc") {
            if (words.size() != 2) throw CheckError("garbled include in " + library.string() + ": " + line);
            fs::path path = unquote(words[1]);
            if (path.is_relative()) path = library.parent_path() / path;
            out << ".include \"" << path.lexically_normal().string() << "\"\n";
            continue;
        }
        out << line << "\n";
    }
    if (!found) throw CheckError("no section " + section + " in " + library.string());
    if (inside) throw CheckError("section " + section + " of " + library.string() + " has no .endl");
    result.lines = out.str();
    return result;
}

// Template

std::string expand(const std::string& text, const std::map<std::string, std::string>& values) {
    std::string result;
    std::set<std::string> used;
    std::size_t position = 0;
    while (true) {
        const std::size_t open = text.find("{{", position);
        if (open == std::string::npos) break;
        const std::size_t close = text.find("}}", open + 2);
        if (close == std::string::npos) throw CheckError("unclosed placeholder in the deck template: " + line_of(text, open));

        const std::string name = text.substr(open + 2, close - open - 2);
        const auto value = values.find(name);
        if (value == values.end()) throw CheckError("deck template placeholder {{" + name + "}} has no value");
        result.append(text, position, open - position);
        result += value->second;
        used.insert(name);
        position = close + 2;
    }
    result.append(text, position, std::string::npos);

    for (const auto& [name, value] : values)
        if (!used.count(name)) throw CheckError("the deck template never uses {{" + name + "}}");
    return result;
}

// Deck

std::string measure_name(std::size_t instance, const std::string& edge, const std::string& what) {
    return "c" + std::to_string(instance) + "_" + edge + "_" + what;
}

DirectDeck build_direct_deck(const std::string& template_text, const CellNetlist& netlist,
                             const std::string& cell_name, const CellConditions& conditions, const KitHeader& header,
                             const ModelSection& models) {
    if (conditions.conditions.empty()) throw CheckError(cell_name + " has no condition");
    if (models.section != header.model_section)
        throw CheckError(cell_name + ": model section " + models.section + " given for corner " + header.corner);

    DirectDeck deck;
    deck.conditions = conditions.conditions;
    deck.supply = header.supply("VPWR");
    deck.rise_levels = edge_levels(header, true);
    deck.fall_levels = edge_levels(header, false);
    const bool waves = std::any_of(deck.conditions.begin(), deck.conditions.end(),
                                   [](const Condition& condition) { return !condition.waves.empty(); });
    const bool sequence = std::any_of(deck.conditions.begin(), deck.conditions.end(),
                                      [](const Condition& condition) { return condition.sets_state(); });
    const Layout layout = deck_layout(header, waves, sequence);

    // Check the ports against the conditions
    const std::set<std::string> ports(netlist.ports.begin(), netlist.ports.end());
    std::set<std::string> needed(supply_nets, supply_nets + 4);
    needed.insert(conditions.inputs.begin(), conditions.inputs.end());
    needed.insert(conditions.three_state.begin(), conditions.three_state.end());
    for (const auto& condition : deck.conditions)
        for (const auto& [output, level] : condition.outputs) needed.insert(output);
    for (const auto& port : needed)
        if (!ports.count(port)) throw CheckError(cell_name + " has no port " + port + " in its netlist");

    // Shape the sources
    const double supply = deck.supply;
    const double rise_end = layout.rise_start + layout.rise_ramp;
    const std::string sequence_pwl = pwl_text({{0, 0},
                                               {layout.rise_start, 0},
                                               {rise_end, supply},
                                               {layout.fall_start, supply},
                                               {layout.fall_start + layout.fall_ramp, 0},
                                               {layout.stop, 0}});
    const std::string rise_pwl =
        pwl_text({{0, 0}, {layout.rise_start, 0}, {rise_end, supply}, {layout.stop, supply}});
    const std::string fall_pwl = pwl_text(
        {{0, supply}, {layout.rise_start, supply}, {layout.rise_start + layout.fall_ramp, 0}, {layout.stop, 0}});
    const std::string release_pwl = pwl_text(
        {{0, 0}, {release_seconds, 0}, {release_seconds + layout.rise_ramp, supply}, {layout.stop, supply}});
    const std::string pulse_pwl = pwl_text({{0, 0},
                                            {layout.pulse_start, 0},
                                            {layout.pulse_start + layout.rise_ramp, supply},
                                            {layout.pulse_top_end, supply},
                                            {layout.pulse_end, 0},
                                            {layout.stop, 0}});

    // List the instances
    for (std::size_t index = 0; index < deck.conditions.size(); ++index) {
        if (deck.conditions[index].sets_state()) {
            deck.instances.push_back({index, true, true, layout.rise_start, layout.fall_start});
            continue;
        }
        deck.instances.push_back({index, true, false, layout.rise_start, 0});
        deck.instances.push_back({index, false, true, 0, layout.rise_start});
    }

    std::ostringstream instances;
    std::ostringstream measures;
    for (std::size_t index = 0; index < deck.instances.size(); ++index) {
        const Instance& instance = deck.instances[index];
        const Condition& condition = deck.conditions[instance.condition];
        const std::string prefix = "c" + std::to_string(index);
        const std::string driven = prefix + "_" + text::lower(condition.pin);
        const std::string source = "v" + prefix;

        // Instance with its sources
        const bool both = instance.rise && instance.fall;
        const std::string& driven_pwl = both ? sequence_pwl : (instance.rise ? rise_pwl : fall_pwl);
        const char* edges = both ? "rise then fall" : (instance.rise ? "rise from DC" : "fall from DC");
        instances << "* " << condition.label() << ", " << edges << "\n";
        instances << source << " " << driven << " 0 " << driven_pwl << "\n";
        for (const auto& [side, wave] : condition.waves) {
            const std::string node = prefix + "_" + text::lower(side);
            instances << "v" << node << " " << node << " 0 " << (wave == SideWave::release ? release_pwl : pulse_pwl)
                      << "\n";
        }
        instances << "x" << prefix;
        for (const auto& port : netlist.ports) {
            const auto side = condition.side.find(port);
            if (is_supply(port))
                instances << " " << text::lower(port);
            else if (side != condition.side.end())
                instances << " " << (side->second ? "vpwr" : "vgnd");
            else if (port != condition.pin && !condition.waves.count(port) &&
                     std::binary_search(conditions.inputs.begin(), conditions.inputs.end(), port))
                throw CheckError(cell_name + " input " + port + " has no level in condition " + condition.label());
            else
                instances << " " << prefix << "_" << text::lower(port);
        }
        instances << " " << cell_name << "\n";

        // Window and charge of each edge
        const std::string voltage = "v(" + driven + ")";
        if (instance.rise) write_edge_measures(measures, index, voltage, source, true, deck.rise_levels, 0);
        if (instance.fall)
            write_edge_measures(measures, index, voltage, source, false, deck.fall_levels,
                                both ? instance.fall_start : 0);

        // Stored outputs as each measured edge begins
        for (const auto& [output, level] : condition.outputs) {
            for (const bool rising : {true, false}) {
                if (!(rising ? instance.rise : instance.fall)) continue;
                deck.probes.push_back({index, output, rising, rising ? level.at_rise : level.at_fall});
                measures << "meas tran " << measure_name(index, rising ? "rise" : "fall", "level") << " find v("
                         << prefix << "_" << text::lower(output) << ") at="
                         << text::number(rising ? instance.rise_start : instance.fall_start, 12) << "\n";
            }
        }
    }

    deck.body = expand(template_text, {
        {"SECTION", models.section},
        {"MODELS", models.library.string()},
        {"MODEL_LINES", models.lines},
        {"TEMPERATURE", text::number(header.temperature, 12)},
        {"NETLIST", netlist.text},
        {"VPWR", text::number(header.supply("VPWR"), 12)},
        {"VGND", text::number(header.supply("VGND"), 12)},
        {"VPB", text::number(header.supply("VPB"), 12)},
        {"VNB", text::number(header.supply("VNB"), 12)},
        {"INSTANCES", instances.str()},
        {"STEP", text::number(layout.step, 12)},
        {"STOP", text::number(layout.stop, 12)},
        {"MAX_STEP", text::number(layout.step, 12)},
        {"MEASURES", measures.str()},
    });
    return deck;
}

}  // namespace probecap::check
