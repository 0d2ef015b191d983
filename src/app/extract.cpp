// probecap extract
#include "app/extract.h"

#include <atomic>
#include <chrono>
#include <cstdlib>
#include <iostream>
#include <mutex>
#include <sstream>
#include <stdexcept>
#include <thread>

#include "kit/netlist.h"
#include "spice/runner.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace probecap::app {

namespace {

const std::string error_marker = "extract.tcl: error: ";

std::string kit_root() {
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0') throw std::runtime_error("PDK_ROOT is not set");
    return root;
}

// A kit path written as $PDK_ROOT/..., so the file names no folder of this machine
std::string portable(const std::string& path) {
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0') return path;
    const std::string prefix = fs::path(root).lexically_normal().generic_string();
    const std::string normal = fs::path(path).lexically_normal().generic_string();
    if (normal.rfind(prefix + "/", 0) == 0) return "$PDK_ROOT" + normal.substr(prefix.size());
    return path;
}

// "Magic 8.3 revision 629" from the log's banner
std::string magic_version(const std::string& log) {
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.rfind("Magic ", 0) != 0) continue;
        return text::trim(line.substr(0, line.find(" - ")));
    }
    return "Magic";
}

std::string script_errors(const std::string& log) {
    std::istringstream lines(log);
    std::string line, errors;
    while (std::getline(lines, line)) {
        const auto at = line.find(error_marker);
        if (at != std::string::npos) errors += (errors.empty() ? "" : "; ") + line.substr(at + error_marker.size());
    }
    return errors;
}

std::string last_line(const std::string& log) {
    std::istringstream lines(log);
    std::string line, last;
    while (std::getline(lines, line))
        if (!text::trim(line).empty()) last = text::trim(line);
    return last.empty() ? "no output" : last;
}

void empty_folder(const fs::path& folder) {
    fs::create_directories(folder);
    std::vector<fs::path> leftovers;
    for (const auto& entry : fs::directory_iterator(folder)) leftovers.push_back(entry.path());
    for (const auto& path : leftovers) fs::remove_all(path);
}

// Files of the kit folder written since the given time
std::vector<std::string> written_since(const fs::path& folder, fs::file_time_type since) {
    std::vector<std::string> written;
    for (const auto& entry : fs::directory_iterator(folder))
        if (entry.is_regular_file() && entry.last_write_time() >= since) written.push_back(entry.path().string());
    return written;
}

std::string source_comment(const ExtractSource& source, const std::string& cell_name, const std::string& version) {
    std::string from = source.layout_format == "mag"
                           ? portable((fs::path(source.layout) / (cell_name + ".mag")).string())
                           : portable(source.layout) + ", ports in the order of " + portable(source.netlist);
    return "Extracted by probecap extract (" + version + ", scripts/magic/extract.tcl) from " + from;
}

std::string report_text(const std::vector<CellExtraction>& results, const std::string& version, double seconds,
                        int workers) {
    std::ostringstream out;
    out << "# Extraction\n\n";
    out << "Each cell was extracted by " << version
        << " from the kit's layout with every coupling capacitance and compared with the plain netlist. "
        << "Devices are counted once per finger. The capacitance is the sum of the extracted capacitors.\n\n";
    out << "| library | cell | devices | capacitors | capacitance (fF) | seconds | result |\n";
    out << "| --- | --- | ---: | ---: | ---: | ---: | --- |\n";
    for (const auto& result : results) {
        out << "| " << result.library << " | " << result.cell << " | ";
        if (result.ok())
            out << result.contents.devices << " | " << result.contents.capacitors << " | "
                << text::number(result.contents.capacitance_ff, 3, 'f') << " | ";
        else
            out << "| | | ";
        out << text::number(result.seconds, 1, 'f') << " | " << (result.ok() ? "pass" : "FAILED") << " |\n";
    }
    out << "\n" << results.size() << " cells took " << text::number(seconds, 1, 'f') << " s with " << workers
        << " Magic runs at a time.\n";

    bool failed = false;
    for (const auto& result : results) failed = failed || !result.ok();
    if (failed) {
        out << "\n## Failures\n\n";
        for (const auto& result : results)
            for (const auto& error : result.errors) out << "- " << result.library << " " << error << "\n";
    }
    return out.str();
}

}  // namespace

ExtractSource extract_source(const ProjectConfig& config, const LibraryConfig& library) {
    if (library.layout.empty())
        throw std::runtime_error("library " + library.name + " has no layout in the configuration");
    return {library.layout_format, library.layout, library.netlist, extract_settings(config).magicrc};
}

CellExtraction extract_cell(const ExtractSource& source, const std::string& library, const std::string& cell,
                            const std::string& cell_name, const std::string& plain_text, const fs::path& folder,
                            const ExtractOptions& extract) {
    CellExtraction result;
    result.library = library;
    result.cell = cell;
    const auto start = std::chrono::steady_clock::now();

    try {
        // Check the inputs
        if (!fs::is_regular_file(source.magicrc)) throw std::runtime_error("no magicrc " + source.magicrc);
        if (!fs::is_regular_file(extract.script)) throw std::runtime_error("no script " + extract.script.string());
        const kit::Subcircuit plain = kit::extract_spice_subckt(plain_text, cell_name);

        // Run Magic in the cell's own folder
        const fs::path place = fs::absolute(folder);
        empty_folder(place);
        const fs::path output = place / (cell_name + ".spice");
        std::map<std::string, std::string> environment = {
            {"PDK_ROOT", kit_root()},
            {"HOME", place.string()},
            {"EXTRACT_CELL", cell_name},
            {"EXTRACT_LAYOUT_FORMAT", source.layout_format},
            {"EXTRACT_LAYOUT", source.layout},
            {"EXTRACT_NETLIST", source.netlist},
            {"EXTRACT_OUTPUT", output.string()},
        };
        const fs::path kit_folder = source.layout_format == "mag" ? fs::path(source.layout)
                                                                  : fs::path(source.layout).parent_path();
        // the margin covers the coarse clock of file times
        const auto kit_mark = fs::file_time_type::clock::now() - std::chrono::seconds(1);
        const spice::ProgramOutput run = spice::run_program(
            {extract.magic, "-dnull", "-noconsole", "-rcfile", source.magicrc, fs::absolute(extract.script).string()},
            place, environment);
        app::write_file_atomic(place / "magic.log", run.output);

        // Never accept a run that wrote into the kit
        if (fs::is_directory(kit_folder))
            for (const auto& path : written_since(kit_folder, kit_mark))
                result.errors.push_back(cell_name + ": Magic wrote " + path + " inside the kit");

        // Read what Magic wrote
        const std::string errors = script_errors(run.output);
        if (run.exit_status != 0) {
            result.errors.push_back(cell_name + ": Magic exited with status " + std::to_string(run.exit_status) + ": " +
                                    (errors.empty() ? last_line(run.output) : errors));
        } else if (!fs::is_regular_file(output) || fs::file_size(output) == 0) {
            result.errors.push_back(cell_name + ": Magic wrote no netlist " + output.string() + " (log " +
                                    (place / "magic.log").string() + ")");
        } else {
            kit::Subcircuit extracted = kit::extract_spice_subckt(app::read_file(output), cell_name);
            extracted.text = kit::canonical_capacitors(extracted.text);
            result.contents = kit::extracted_contents(extracted.text);
            for (const auto& error : kit::compare_extracted(plain, extracted)) result.errors.push_back(error);
            result.magic = magic_version(run.output);
            result.netlist = kit::extracted_netlist_text(source_comment(source, cell_name, result.magic), extracted);
        }
    } catch (const std::exception& error) {
        result.errors.push_back(cell_name + ": " + error.what());
    }

    result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    if (!result.ok()) result.netlist.clear();
    return result;
}

int run_extract(const CommonOptions& options, const ExtractOptions& extract) {
    const ProjectConfig config = load_config(options.config);
    extract_settings(config);

    // One task per library and cell
    struct Task {
        const LibraryConfig* library;
        std::string cell;
    };
    std::vector<Task> tasks;
    for (const auto& library : config.libraries)
        for (const auto& cell : config.cells) tasks.push_back({&library, cell});

    std::vector<CellExtraction> results(tasks.size());
    std::atomic<std::size_t> next{0};
    std::atomic<std::size_t> done{0};
    std::mutex print;
    const auto start = std::chrono::steady_clock::now();

    const auto work = [&] {
        for (std::size_t i = next++; i < tasks.size(); i = next++) {
            const LibraryConfig& library = *tasks[i].library;
            const std::string& cell = tasks[i].cell;
            const std::string cell_name = library.cell_name(cell);
            CellExtraction& result = results[i];
            try {
                const std::string plain_text = read_file(netlist_file(options, library.name, cell_name));
                result = extract_cell(extract_source(config, library), library.name, cell, cell_name, plain_text,
                                      options.build / "extract" / library.name / cell, extract);
            } catch (const std::exception& error) {
                result.library = library.name;
                result.cell = cell;
                result.errors.push_back(cell_name + ": " + error.what());
            }

            // Report the cell
            std::ostringstream line;
            line << "[" << ++done << "/" << tasks.size() << "] " << library.short_name << " " << cell << " ";
            if (result.ok())
                line << result.contents.devices << " devices, " << result.contents.capacitors << " capacitors, "
                     << text::number(result.contents.capacitance_ff, 3, 'f') << " fF, ";
            line << text::number(result.seconds, 1, 'f') << " s" << (result.ok() ? "" : " FAILED");
            std::lock_guard<std::mutex> lock(print);
            std::cout << line.str() << std::endl;
        }
    };
    std::vector<std::thread> workers;
    for (int i = 0; i < std::max(1, extract.workers); ++i) workers.emplace_back(work);
    for (auto& worker : workers) worker.join();
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    // Write the netlists, and remove a stale one where the cell failed
    std::string version = "Magic";
    for (const auto& result : results) {
        const fs::path file = extracted_netlist_file(options, result.library, result.library + "__" + result.cell);
        if (result.ok()) {
            write_file_atomic(file, result.netlist);
            version = result.magic;
        } else {
            fs::remove(file);
        }
    }
    const fs::path report = options.build / "reports" / "extract.md";
    write_file_atomic(report, report_text(results, version, seconds, std::max(1, extract.workers)));

    // Summarise
    std::size_t failed = 0;
    for (const auto& result : results) {
        if (result.ok()) continue;
        ++failed;
        for (const auto& error : result.errors) std::cerr << "extract: FAILED " << error << "\n";
    }
    std::cout << "extract: " << results.size() << " cells in " << text::number(seconds, 1, 'f') << " s, " << failed
              << " failed, report " << report.string() << std::endl;
    return failed == 0 ? 0 : 1;
}

}  // namespace probecap::app
