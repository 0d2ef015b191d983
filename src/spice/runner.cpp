// ngspice runs and the job pool
#include "spice/runner.h"

#include "spice/cache.h"
#include "util/text.h"

#include <fcntl.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <atomic>
#include <cctype>
#include <cerrno>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <exception>
#include <fstream>
#include <mutex>
#include <random>
#include <sstream>
#include <stdexcept>
#include <thread>

extern char** environ;

namespace probecap::spice {

namespace fs = std::filesystem;

namespace {



bool is_executable(const fs::path& path) {
    struct stat status {};
    return ::stat(path.c_str(), &status) == 0 && S_ISREG(status.st_mode) && ::access(path.c_str(), X_OK) == 0;
}

fs::path find_program(const std::string& name) {
    if (name.empty()) throw std::runtime_error("empty program name");
    if (name.find('/') != std::string::npos) {
        fs::path path = fs::absolute(name);
        if (!is_executable(path)) throw std::runtime_error("program " + name + " is not an executable file");
        return path;
    }

    const char* search = std::getenv("PATH");
    std::string folders = search ? search : "";
    std::size_t start = 0;
    while (start <= folders.size()) {
        std::size_t end = folders.find(':', start);
        if (end == std::string::npos) end = folders.size();
        std::string folder = folders.substr(start, end - start);
        fs::path path = fs::absolute(fs::path(folder.empty() ? "." : folder) / name);
        if (is_executable(path)) return path;
        start = end + 1;
    }
    throw std::runtime_error("program " + name + " not found on PATH");
}

class Descriptor {
public:
    explicit Descriptor(int fd = -1) : fd_(fd) {}
    Descriptor(const Descriptor&) = delete;
    Descriptor& operator=(const Descriptor&) = delete;
    ~Descriptor() { close(); }
    int get() const { return fd_; }
    void close() {
        if (fd_ >= 0) ::close(fd_);
        fd_ = -1;
    }

private:
    int fd_;
};

std::string system_error_text(const std::string& what, int number) {
    return what + ": " + std::strerror(number);
}

std::string read_file(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("cannot read " + path.string());
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad()) throw std::runtime_error("cannot read " + path.string());
    return text.str();
}

void write_file(const fs::path& path, const std::string& text) {
    std::ofstream out(path, std::ios::binary | std::ios::trunc);
    out << text;
    out.close();
    if (!out) throw std::runtime_error("cannot write " + path.string());
}

bool is_error_line(const std::string& line) {
    if (line.find("Error") != std::string::npos) return true;
    if (line.find("error:") != std::string::npos) return true;
    if (line.find("could not find a valid modelname") != std::string::npos) return true;
    if (line.find("Timestep too small") != std::string::npos) return true;
    return line.find("meas") != std::string::npos && line.find(" failed") != std::string::npos;
}

}  // namespace

ProgramOutput run_program(const std::vector<std::string>& arguments, const fs::path& folder,
                          const std::map<std::string, std::string>& environment) {
    if (arguments.empty()) throw std::runtime_error("no program to run");

    // Prepare everything the child needs before forking
    fs::path program = find_program(arguments[0]);
    std::vector<char*> argv;
    for (const auto& argument : arguments) argv.push_back(const_cast<char*>(argument.c_str()));
    argv.push_back(nullptr);

    std::vector<std::string> variables;
    for (char** entry = environ; *entry; ++entry) {
        std::string variable = *entry;
        std::string name = variable.substr(0, variable.find('='));
        if (!environment.count(name)) variables.push_back(variable);
    }
    for (const auto& [name, value] : environment) variables.push_back(name + "=" + value);
    std::vector<char*> envp;
    for (auto& variable : variables) envp.push_back(variable.data());
    envp.push_back(nullptr);

    std::string folder_text = folder.string();

    // Open the pipes close-on-exec so that children started by other workers never hold them
    int output_ends[2];
    int status_ends[2];
    if (::pipe2(output_ends, O_CLOEXEC) != 0) throw std::runtime_error(system_error_text("pipe", errno));
    Descriptor output_read(output_ends[0]);
    Descriptor output_write(output_ends[1]);
    if (::pipe2(status_ends, O_CLOEXEC) != 0) throw std::runtime_error(system_error_text("pipe", errno));
    Descriptor status_read(status_ends[0]);
    Descriptor status_write(status_ends[1]);
    Descriptor null_input(::open("/dev/null", O_RDONLY | O_CLOEXEC));
    if (null_input.get() < 0) throw std::runtime_error(system_error_text("/dev/null", errno));

    // Start the child
    pid_t child = ::fork();
    if (child < 0) throw std::runtime_error(system_error_text("fork", errno));
    if (child == 0) {
        // Only async-signal-safe calls from here on, because other threads may hold locks
        int failure = 0;
        if (::dup2(null_input.get(), 0) < 0 || ::dup2(output_write.get(), 1) < 0 ||
            ::dup2(output_write.get(), 2) < 0)
            failure = errno;
        else if (!folder_text.empty() && ::chdir(folder_text.c_str()) != 0)
            failure = errno;
        else {
            ::execve(program.c_str(), argv.data(), envp.data());
            failure = errno;
        }
        ssize_t written = ::write(status_ends[1], &failure, sizeof failure);
        (void)written;
        ::_exit(127);
    }

    output_write.close();
    status_write.close();
    null_input.close();

    // Collect the output up to end of file
    std::string output;
    char buffer[65536];
    while (true) {
        ssize_t count = ::read(output_read.get(), buffer, sizeof buffer);
        if (count > 0) {
            output.append(buffer, static_cast<std::size_t>(count));
        } else if (count == 0) {
            break;
        } else if (errno != EINTR) {
            break;
        }
    }

    // Learn whether exec succeeded
    int failure = 0;
    ssize_t status_count;
    do {
        status_count = ::read(status_read.get(), &failure, sizeof failure);
    } while (status_count < 0 && errno == EINTR);

    int wait_status = 0;
    while (::waitpid(child, &wait_status, 0) < 0) {
        if (errno != EINTR) throw std::runtime_error(system_error_text("waitpid", errno));
    }

    if (status_count == static_cast<ssize_t>(sizeof failure))
        throw std::runtime_error(system_error_text("cannot start " + program.string(), failure));

    ProgramOutput result;
    result.output = std::move(output);
    if (WIFEXITED(wait_status))
        result.exit_status = WEXITSTATUS(wait_status);
    else if (WIFSIGNALED(wait_status))
        result.exit_status = 128 + WTERMSIG(wait_status);
    else
        result.exit_status = -1;
    return result;
}

std::string Job::deck_text() const {
    return "* probecap " + key + "\n" + body;
}

std::vector<std::string> check_run(const Job& job, const std::string& log, int exit_status,
                                   const std::map<std::string, std::string>& outputs,
                                   const std::vector<std::string>& missing_outputs) {
    std::vector<std::string> errors;
    if (exit_status != 0) errors.push_back("ngspice exited with status " + std::to_string(exit_status));

    // Scan the log
    std::string expected_title = text::lower("* probecap " + job.key);
    bool circuit_seen = false;
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (is_error_line(line)) errors.push_back("ngspice log: " + text::trim(line));

        // ngspice echoes the title in lower case
        std::string text = text::trim(line);
        if (text.rfind("Circuit:", 0) == 0) {
            circuit_seen = true;
            if (text::lower(text::trim(text.substr(8))) != expected_title)
                errors.push_back("ngspice ran another deck: \"" + text + "\" does not carry key " + job.key);
        }
    }
    if (job.key.empty()) errors.push_back("job " + job.label + " has no key");
    if (!circuit_seen) errors.push_back("ngspice log has no Circuit: line");

    // Check the outputs
    for (const auto& name : missing_outputs) errors.push_back("output file " + name + " was not written");
    for (const auto& name : job.outputs) {
        auto found = outputs.find(name);
        if (found != outputs.end() && found->second.empty()) errors.push_back("output file " + name + " is empty");
    }
    return errors;
}

JobResult run_job(const Job& job, const fs::path& folder, const RunSettings& settings) {
    fs::path place = fs::absolute(folder);

    // Empty the folder
    fs::create_directories(place);
    std::vector<fs::path> leftovers;
    for (const auto& entry : fs::directory_iterator(place)) leftovers.push_back(entry.path());
    for (const auto& path : leftovers) fs::remove_all(path);

    write_file(place / "deck.sp", job.deck_text());

    // Run ngspice
    auto start = std::chrono::steady_clock::now();
    ProgramOutput run = run_program({settings.ngspice, "-b", "-n", "deck.sp"}, place,
                                    {{"OMP_NUM_THREADS", "1"}, {"HOME", place.string()}});
    auto stop = std::chrono::steady_clock::now();

    JobResult result;
    result.log = std::move(run.output);
    result.seconds = std::chrono::duration<double>(stop - start).count();
    write_file(place / "ngspice.log", result.log);

    // Read the outputs back
    std::vector<std::string> missing;
    for (const auto& name : job.outputs) {
        fs::path path(name);
        if (name.empty() || path.is_absolute())
            throw std::runtime_error("job " + job.label + " names a bad output file: \"" + name + "\"");
        if (fs::is_regular_file(place / path))
            result.outputs[name] = read_file(place / path);
        else
            missing.push_back(name);
    }

    result.errors = check_run(job, result.log, run.exit_status, result.outputs, missing);
    result.ok = result.errors.empty();
    return result;
}

JobPool::JobPool(const fs::path& parent, RunSettings settings, int workers)
    : settings_(std::move(settings)), workers_(workers) {
    if (workers < 1) throw std::invalid_argument("a job pool needs at least one worker");

    // Make a run root that no other process or pool shares
    static std::atomic<unsigned> counter{0};
    std::random_device random;
    char suffix[32];
    std::snprintf(suffix, sizeof suffix, "%u-%08x", counter++, static_cast<unsigned>(random()));
    fs::create_directories(parent);
    root_ = fs::absolute(parent) / ("run-" + std::to_string(::getpid()) + "-" + suffix);
    if (!fs::create_directory(root_)) throw std::runtime_error("run folder already exists: " + root_.string());

    for (int i = 0; i < workers_; ++i) fs::create_directory(root_ / ("w" + std::to_string(i)));
}

JobPool::~JobPool() {
    std::error_code ignored;
    fs::remove_all(root_, ignored);
}

JobResult JobPool::run_cached(const Job& job, const fs::path& folder) const {
    const std::string log_name = ".ngspice.log";

    // serve a stored result
    std::string note;
    if (cache) {
        if (auto stored = cache->lookup(job.key, &note)) {
            JobResult result;
            bool complete = stored->count(log_name) > 0;
            for (const auto& name : job.outputs) {
                auto found = stored->find(name);
                if (found == stored->end()) complete = false;
                else result.outputs[name] = found->second;
            }
            if (complete) {
                result.log = stored->at(log_name);
                result.ok = true;
                result.cache_hit = true;
                return result;
            }
            note = "cache entry lacks an output of job " + job.label;
        }
    }

    // run, and store only a run that passed
    JobResult result = run_job(job, folder, settings_);
    result.cache_note = note;
    if (cache && result.ok) {
        auto files = result.outputs;
        files[log_name] = result.log;
        cache->store(job.key, files);
    }
    return result;
}

std::vector<JobResult> JobPool::run(const std::vector<Job>& jobs) {
    std::vector<JobResult> results(jobs.size());
    std::mutex mutex;
    std::size_t next = 0;
    std::size_t done = 0;
    bool stop = false;
    std::exception_ptr callback_error;

    auto work = [&](const fs::path& folder) {
        while (true) {
            // Take the oldest job
            std::size_t index;
            {
                std::lock_guard<std::mutex> lock(mutex);
                if (stop || next >= jobs.size()) return;
                index = next++;
            }

            JobResult result;
            try {
                result = run_cached(jobs[index], folder);
            } catch (const std::exception& error) {
                result = JobResult{};
                result.errors.push_back(jobs[index].label + ": " + error.what());
            } catch (...) {
                result = JobResult{};
                result.errors.push_back(jobs[index].label + ": unknown failure");
            }
            results[index] = std::move(result);

            // Report completion
            std::lock_guard<std::mutex> lock(mutex);
            ++done;
            if (!on_done) continue;
            try {
                on_done(jobs[index], results[index], done, jobs.size());
            } catch (...) {
                if (!callback_error) callback_error = std::current_exception();
                stop = true;
            }
        }
    };

    // Stop the started workers before passing on a failure to start another
    std::vector<std::thread> threads;
    try {
        for (int i = 0; i < workers_; ++i) threads.emplace_back(work, root_ / ("w" + std::to_string(i)));
    } catch (...) {
        {
            std::lock_guard<std::mutex> lock(mutex);
            stop = true;
        }
        for (auto& thread : threads) thread.join();
        throw;
    }
    for (auto& thread : threads) thread.join();

    if (callback_error) std::rethrow_exception(callback_error);
    return results;
}

}  // namespace probecap::spice
