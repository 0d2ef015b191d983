// probecap subcommands
#include "app/commands.h"

#include <fstream>
#include <iostream>
#include <set>
#include <sstream>
#include <stdexcept>

#include <nlohmann/json.hpp>

#include "app/ageing.h"
#include "app/config.h"
#include "kit/cell_info.h"
#include "kit/corner.h"
#include "kit/lef.h"
#include "kit/liberty_reader.h"
#include "kit/netlist.h"
#include "liberty/writer.h"
#include "spice/cache.h"
#include "spice/key.h"
#include "spice/runner.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace probecap::app {

std::vector<spice::JobResult> run_jobs(const CommonOptions& options, const std::string& command,
                                       const std::vector<spice::Job>& jobs) {
    spice::RunSettings settings;
    settings.ngspice = options.ngspice;
    const spice::ResultCache cache(options.build / "cache");
    spice::JobPool pool(options.build / "run", settings);
    pool.cache = &cache;
    pool.on_done = [](const spice::Job& job, const spice::JobResult& result, std::size_t done, std::size_t total) {
        std::ostringstream line;
        if (!result.cache_note.empty()) line << "warning: " << result.cache_note << "\n";
        line << "[" << done << "/" << total << "] " << job.label << " " << text::number(result.seconds, 1, 'f')
             << " s " << (result.cache_hit ? "hit" : "miss") << (result.ok ? "" : " FAILED");
        std::cout << line.str() << std::endl;
    };
    const std::vector<spice::JobResult> results = pool.run(jobs);

    std::size_t hits = 0, failed = 0;
    for (const auto& result : results) {
        hits += result.cache_hit ? 1 : 0;
        failed += result.ok ? 0 : 1;
    }
    std::cout << command << ": " << jobs.size() << " ngspice jobs, " << hits << " cache hits, "
              << jobs.size() - hits << " misses, " << failed << " failed" << std::endl;
    return results;
}

std::string read_file(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("cannot read " + path.string());
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_file_atomic(const fs::path& path, const std::string& text) {
    fs::create_directories(path.parent_path());
    const fs::path temporary = path.string() + ".tmp";
    {
        std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
        if (!out) throw std::runtime_error("cannot write " + temporary.string());
        out << text;
        if (!out) throw std::runtime_error("write failed: " + temporary.string());
    }
    fs::rename(temporary, path);
}

std::string pair_name(const std::string& library, const std::string& corner) { return library + "__" + corner; }

fs::path corner_file(const CommonOptions& options, const std::string& library, const std::string& corner) {
    return options.build / "corners" / (pair_name(library, corner) + ".json");
}

fs::path netlist_file(const CommonOptions& options, const std::string& library, const std::string& cell_name) {
    return options.build / "netlists" / library / (cell_name + ".sp");
}

fs::path extracted_netlist_file(const CommonOptions& options, const std::string& library,
                                const std::string& cell_name) {
    return options.build / "netlists" / "extracted" / library / (cell_name + ".sp");
}

fs::path characterised_netlist_file(const CommonOptions& options, const ProjectConfig& config,
                                    const std::string& scenario, const std::string& library,
                                    const std::string& corner, const std::string& cell_name) {
    switch (scenario_kind(config, scenario)) {
    case ScenarioKind::fresh:
        return netlist_file(options, library, cell_name);
    case ScenarioKind::aged: {
        const fs::path aged = aged_netlist_file(options, scenario, library, corner, cell_name);
        if (!fs::is_regular_file(aged))
            throw std::runtime_error("aged netlist " + aged.string() + " is missing, run probecap age --scenario " +
                                     scenario + " (make age) first");
        return aged;
    }
    case ScenarioKind::extracted: {
        // Never fall back to the plain netlist, which would write plain values under the extracted name.
        const fs::path extracted = extracted_netlist_file(options, library, cell_name);
        if (!fs::is_regular_file(extracted))
            throw std::runtime_error("extracted netlist " + extracted.string() +
                                     " is missing, run probecap extract (make extract) first");
        return extracted;
    }
    }
    throw std::logic_error("unknown scenario kind");
}

int run_prepare(const CommonOptions& options) {
    const ProjectConfig config = load_config(options.config);

    for (const auto& library : config.libraries) {
        std::set<std::string> cell_names;
        for (const auto& cell : config.cells) cell_names.insert(library.cell_name(cell));

        // netlists
        std::cout << "prepare: " << library.name << " netlists from " << library.netlist << "\n";
        const std::string source = read_file(library.netlist);
        std::vector<kit::Rewrite> rewrites;
        for (const auto& cell_name : cell_names) {
            kit::Subcircuit subckt = library.netlist_format == "spice"
                                         ? kit::extract_spice_subckt(source, cell_name)
                                         : kit::convert_cdl_subckt(source, cell_name, rewrites);
            write_file_atomic(netlist_file(options, library.name, cell_name), subckt.text);
        }
        if (library.netlist_format == "cdl")
            write_file_atomic(options.build / "netlists" / library.name / "REWRITES.md",
                              kit::rewrites_markdown(rewrites));

        // corner records and cell views
        const std::string lef_text = read_file(library.lef);
        for (const auto& corner : config.corners) {
            const std::string liberty_path = library.liberty_for(corner);
            std::cout << "prepare: " << library.name << " " << corner << " header from " << liberty_path << "\n";
            const kit::LibertyGroup kit_library = kit::read_liberty(liberty_path, cell_names);
            const kit::CornerRecord record =
                kit::read_corner_record(kit_library, library.name, corner, library.slew_index);

            nlohmann::json out;
            out["record"] = kit::to_json(record);
            out["cells"] = nlohmann::json::object();
            for (const auto& cell_name : cell_names) {
                kit::KitCell cell = kit::read_kit_cell(kit_library, cell_name);
                cell.area = kit::lef_cell_area(lef_text, cell_name);
                out["cells"][cell_name] = kit::to_json(cell);
            }
            write_file_atomic(corner_file(options, library.name, corner), out.dump(1) + "\n");
        }
    }
    return 0;
}

int run_header(const CommonOptions& options, const std::string& scenario, const std::string& library,
               const std::string& corner, const fs::path& output) {
    const ProjectConfig config = load_config(options.config);
    const LibraryConfig& entry = config.library(library);
    const nlohmann::json prepared = nlohmann::json::parse(read_file(corner_file(options, entry.name, corner)));
    const kit::CornerRecord record = kit::corner_from_json(prepared.at("record"));
    const std::string version = spice::ngspice_version_token(spice::ngspice_version_text(options.ngspice));

    std::string note = "Generated by make (probecap header and probecap characterise --scenario " + scenario +
                       ", merged by the Makefile). Header values are read from the kit's " +
                       record.kit_library_name + "; every capacitance is measured by ProbeCap in " + version;

    // name the netlists behind the values, aged for any other scenario
    std::vector<std::string> comment;
    if (scenario == "fresh") {
        note += ".";
    } else if (config.extracted && config.extracted->scenario == scenario) {
        note += " on netlists extracted from the kit's layouts with Magic (probecap extract).";
        comment = {"The extracted netlists carry the wiring capacitance of each cell's layout, which the kit's",
                   "transistor netlists leave out, so these values differ from " +
                       liberty::library_name(record, "fresh") + "."};
    } else {
        note += " on the aged netlists of probecap age --scenario " + scenario + ".";
        comment = aged_library_comment(scenario_file(options, scenario), options.config.parent_path() / "spec.toml",
                                       corner, record.temperature);
    }
    const std::string text = liberty::write_header(record, scenario, note, comment);
    if (output.empty()) {
        std::cout << text;
    } else {
        write_file_atomic(output, text);
    }
    return 0;
}

}  // namespace probecap::app
