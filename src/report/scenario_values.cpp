// Written values of two scenarios
#include "report/scenario_values.h"

#include <iostream>
#include <set>

#include "liberty/writer.h"

namespace fs = std::filesystem;

namespace probecap::report {

void check_library_name(const kit::LibertyGroup& library, const kit::CornerRecord& record, const std::string& scenario,
                        const fs::path& path) {
    const std::string expected = liberty::library_name(record, scenario);
    if (library.name() != expected)
        throw FindingsError(path.string() + " is the library " + library.name() + ", not " + expected);
}

ScenarioValues read_scenario_values(const app::CommonOptions& options, const app::ProjectConfig& config,
                                    const std::string& base, const std::string& other) {
    ScenarioValues values;
    std::set<std::string> versions;
    std::vector<std::string> failures;
    for (const auto& library : config.libraries) {
        std::set<std::string> cell_names;
        for (const auto& cell : config.cells) cell_names.insert(library.cell_name(cell));
        for (const auto& corner : config.corners) {
            try {
                const fs::path corner_path = app::corner_file(options, library.name, corner);
                const CornerKit kit = read_corner_kit(corner_path);
                if (values.temperatures.size() < config.corners.size())
                    values.temperatures.push_back({corner, kit.record.temperature});
                if (!app::written_in(config, base, corner) || !app::written_in(config, other, corner)) {
                    std::cout << "findings: " << library.name << " " << corner << " is left out of " << other << std::endl;
                    continue;
                }

                // read both written libraries back
                const std::string pair = app::pair_name(library.name, corner);
                const fs::path base_path = options.build / "lib" / base / (pair + ".lib");
                const fs::path other_path = options.build / "lib" / other / (pair + ".lib");
                std::cout << "findings: reading " << base_path.string() << " and " << other_path.string() << std::endl;
                const kit::LibertyGroup base_library = read_written_library(base_path, cell_names);
                const kit::LibertyGroup other_library = read_written_library(other_path, cell_names);
                check_library_name(base_library, kit.record, base, base_path);
                check_library_name(other_library, kit.record, other, other_path);

                for (const auto& cell : config.cells) {
                    if (!app::written_in(config, other, corner, library.cell_name(cell))) {
                        std::cout << "findings: " << library.cell_name(cell) << " is left out of " << other << std::endl;
                        continue;
                    }
                    try {
                        const std::string cell_name = library.cell_name(cell);
                        const auto kit_cell = kit.cells.find(cell_name);
                        if (kit_cell == kit.cells.end())
                            throw FindingsError(corner_path.string() + " has no cell " + cell_name);

                        // name the runs behind both values
                        for (const std::string& scenario : {base, other}) {
                            const fs::path path = options.build / "results" / scenario / pair / (cell_name + ".json");
                            const CellResult result = read_cell_result(path);
                            if (result.library != library.name || result.corner != corner || result.cell != cell_name)
                                throw FindingsError(path.string() + " holds " + result.library + " " + result.corner +
                                                    " " + result.cell);
                            values.keys.push_back(result.key);
                            versions.insert(result.ngspice);
                        }

                        CellValues cell_values{library.short_name, corner, cell, kit_cell->second,
                                               kit.unit_femtofarads, {}, {}};
                        cell_values.base = written_cell_values(base_library, kit_cell->second, base_path.string());
                        cell_values.other = written_cell_values(other_library, kit_cell->second, other_path.string());
                        values.cells.push_back(std::move(cell_values));
                    } catch (const std::exception& error) {
                        failures.push_back(error.what());
                    }
                }
            } catch (const std::exception& error) {
                failures.push_back(error.what());
            }
        }
    }

    // one ngspice behind every value
    if (versions.size() > 1) {
        std::string joined;
        for (const auto& version : versions) joined += " " + version;
        failures.push_back("results come from more than one ngspice:" + joined);
    }
    if (values.cells.empty() && failures.empty()) failures.push_back("no value was read");
    if (!failures.empty()) {
        std::string message = "findings: " + std::to_string(failures.size()) + " inputs failed";
        for (const auto& failure : failures) message += "\n  " + failure;
        throw FindingsError(message);
    }
    values.ngspice = *versions.begin();
    return values;
}

}  // namespace probecap::report
