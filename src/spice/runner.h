// ngspice runs and the job pool
#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

namespace probecap::spice {

struct Job {
    std::string label;                 // "hd tt nand3_2 bench"
    std::string key;                   // cache key, echoed in the title
    std::string body;                  // deck without its title line
    std::vector<std::string> outputs;  // files the deck writes, read back after the run

    std::string deck_text() const;     // "* probecap KEY" title line, then the body
};

struct JobResult {
    bool ok = false;
    std::vector<std::string> errors;
    std::map<std::string, std::string> outputs;  // file name to contents
    std::string log;                             // ngspice's stdout and stderr
    double seconds = 0;
    bool cache_hit = false;
    std::string cache_note;                      // why a stored entry was refused
};

struct RunSettings {
    std::string ngspice = "ngspice";
};

struct ProgramOutput {
    int exit_status = 0;  // 128 + signal number when killed
    std::string output;   // stdout and stderr together
};

// Run a program without a shell, found on PATH unless its name holds a slash, in
// folder (the current one when empty) with the given variables set on top of the
// inherited environment. Throws when the program can't be found or started.
ProgramOutput run_program(const std::vector<std::string>& arguments, const std::filesystem::path& folder = {},
                          const std::map<std::string, std::string>& environment = {});

// Empty the folder, write deck.sp, run ngspice in batch mode with its init files
// suppressed, OMP_NUM_THREADS=1 and HOME set to the folder, then read the outputs.
// The result fails on a non-zero exit, an error line, a failed measure, a missing or
// empty output file, or a Circuit: line that does not carry the job's key.
JobResult run_job(const Job& job, const std::filesystem::path& folder, const RunSettings& settings);

// Check a finished run's log and outputs against the job; the errors found.
std::vector<std::string> check_run(const Job& job, const std::string& log, int exit_status,
                                   const std::map<std::string, std::string>& outputs,
                                   const std::vector<std::string>& missing_outputs);

// Worker threads (two by default) over a FIFO queue. The pool makes a fresh, uniquely named run
// root under parent and gives each worker its own folder in it.
class ResultCache;

class JobPool {
public:
    JobPool(const std::filesystem::path& parent, RunSettings settings, int workers = 2);
    ~JobPool();

    std::vector<JobResult> run(const std::vector<Job>& jobs);
    const std::filesystem::path& root() const { return root_; }

    // When set, a job whose key is stored is served from the cache, and every job that
    // passes is stored. A failed job is never stored.
    const ResultCache* cache = nullptr;

    // called once per finished job, in completion order, from the worker
    std::function<void(const Job&, const JobResult&, std::size_t done, std::size_t total)> on_done;

private:
    JobResult run_cached(const Job& job, const std::filesystem::path& folder) const;

    std::filesystem::path root_;
    RunSettings settings_;
    int workers_;
};

}  // namespace probecap::spice
