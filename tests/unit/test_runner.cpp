// ngspice runner tests
#include "spice/runner.h"

#include <gtest/gtest.h>

#include <unistd.h>

#include <fstream>
#include <iostream>
#include <set>
#include <sstream>

namespace fs = std::filesystem;
using probecap::spice::check_run;
using probecap::spice::Job;
using probecap::spice::JobPool;
using probecap::spice::JobResult;
using probecap::spice::run_job;
using probecap::spice::run_program;
using probecap::spice::RunSettings;

namespace {

class TempFolder {
public:
    TempFolder() {
        static int count = 0;
        path_ = fs::temp_directory_path() /
                ("probecap-runner-" + std::to_string(::getpid()) + "-" + std::to_string(count++));
        fs::remove_all(path_);
        fs::create_directories(path_);
    }
    ~TempFolder() { fs::remove_all(path_); }
    const fs::path& path() const { return path_; }

private:
    fs::path path_;
};

fs::path write_script(const fs::path& folder, const std::string& name, const std::string& text) {
    fs::path path = folder / name;
    std::ofstream(path) << "#!/bin/sh\n" << text;
    fs::permissions(path, fs::perms::owner_all);
    return path;
}

std::string read_text(const fs::path& path) {
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

bool has_error(const std::vector<std::string>& errors, const std::string& part) {
    for (const auto& error : errors)
        if (error.find(part) != std::string::npos) return true;
    return false;
}

std::string joined(const std::vector<std::string>& errors) {
    std::string text;
    for (const auto& error : errors) text += error + "\n";
    return text;
}

Job resistor_job(const std::string& key, const std::string& volts) {
    Job job;
    job.label = "divider " + volts;
    job.key = key;
    job.body = "v1 1 0 " + volts + "\nr1 1 0 1k\n.control\nop\nwrdata out.txt v(1)\nquit\n.endc\n.end\n";
    job.outputs = {"out.txt"};
    return job;
}

// Log of a clean ngspice 45 run, key "k1"
const std::string clean_log =
    "\nNote: No compatibility mode selected!\n\n\nCircuit: * probecap k1\n\n"
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\n"
    "No. of Data Rows : 1\nngspice-45 done\n";

Job job_with_key(const std::string& key) {
    Job job;
    job.label = "check";
    job.key = key;
    job.outputs = {"out.txt"};
    return job;
}

const std::map<std::string, std::string> one_output = {{"out.txt", " 1.8e+00\n"}};

}  // namespace

TEST(Runner, DeckTextStartsWithTheKey) {
    Job job;
    job.key = "0a1b";
    job.body = "r1 a 0 1k\n.end\n";
    EXPECT_EQ(job.deck_text(), "* probecap 0a1b\nr1 a 0 1k\n.end\n");
}

TEST(Runner, CleanLogPasses) {
    EXPECT_TRUE(check_run(job_with_key("k1"), clean_log, 0, one_output, {}).empty());
}

TEST(Runner, EchoedTitleIsComparedWithoutCase) {
    std::string log = clean_log;
    EXPECT_TRUE(check_run(job_with_key("K1"), log, 0, one_output, {}).empty());
}

TEST(Runner, OtherKeyInCircuitLineIsRefused) {
    std::string log = clean_log;
    log.replace(log.find("k1"), 2, "k2");
    auto errors = check_run(job_with_key("k1"), log, 0, one_output, {});
    EXPECT_TRUE(has_error(errors, "another deck")) << joined(errors);

    // Reject a key that only starts with the job key
    log = clean_log;
    log.replace(log.find("k1"), 2, "k1extra");
    EXPECT_TRUE(has_error(check_run(job_with_key("k1"), log, 0, one_output, {}), "another deck"));
}

TEST(Runner, MissingCircuitLineIsRefused) {
    std::string log = "\nNote: No compatibility mode selected!\nngspice-45 done\n";
    EXPECT_TRUE(has_error(check_run(job_with_key("k1"), log, 0, one_output, {}), "no Circuit"));
    EXPECT_TRUE(has_error(check_run(job_with_key("k1"), "", 0, one_output, {}), "no Circuit"));
}

TEST(Runner, JobWithoutKeyIsRefused) {
    std::string log = "Circuit: * probecap\n";
    EXPECT_TRUE(has_error(check_run(job_with_key(""), log, 0, one_output, {}), "no key"));
}

TEST(Runner, NonZeroExitIsRefused) {
    EXPECT_TRUE(has_error(check_run(job_with_key("k1"), clean_log, 1, one_output, {}), "status 1"));
}

TEST(Runner, ErrorLinesOfNgspiceAreRefused) {
    // Lines printed by ngspice 45 for a bad model, a failed measure and a stalled transient
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"Error on line 3 or its substitute:", "Error on line 3"},
        {"could not find a valid modelname", "valid modelname"},
        {"Error: measure  tcross  when(WHEN) : out of interval", "out of interval"},
        {" meas tran tcross when v(1)=5 rise=1 failed!", "rise=1 failed"},
        {" .measure tran tcross when v(1)=5 rise=1 failed!", ".measure tran"},
        {"doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.41986e-26: trouble with node \"2\"",
         "Timestep too small"},
        {"fatal error: netlist unreadable", "fatal error:"},
    };
    for (const auto& [line, part] : cases) {
        std::string log = clean_log + line + "\n";
        auto errors = check_run(job_with_key("k1"), log, 0, one_output, {});
        EXPECT_TRUE(has_error(errors, part)) << line;
    }
}

TEST(Runner, HarmlessLinesPass) {
    std::string log = clean_log + "Using SPARSE 1.3 as Direct Linear Solver\n"
                                  "  Measurements for Transient Analysis\n\ntcross = 1.5e-09 targ= 1.5e-09\n";
    auto errors = check_run(job_with_key("k1"), log, 0, one_output, {});
    EXPECT_TRUE(errors.empty()) << joined(errors);
}

TEST(Runner, MissingOrEmptyOutputIsRefused) {
    EXPECT_TRUE(has_error(check_run(job_with_key("k1"), clean_log, 0, {}, {"out.txt"}), "not written"));
    EXPECT_TRUE(has_error(check_run(job_with_key("k1"), clean_log, 0, {{"out.txt", ""}}, {}), "is empty"));
}

TEST(Runner, ProgramOutputAndStatusAreCaptured) {
    TempFolder folder;
    fs::path script = write_script(folder.path(), "talk", "echo out; echo err >&2; exit 5\n");
    auto result = run_program({script.string()});
    EXPECT_EQ(result.exit_status, 5);
    EXPECT_NE(result.output.find("out"), std::string::npos);
    EXPECT_NE(result.output.find("err"), std::string::npos);
    EXPECT_THROW(run_program({"probecap-no-such-program"}), std::runtime_error);
    EXPECT_THROW(run_program({(folder.path() / "absent").string()}), std::runtime_error);
}

TEST(Runner, RealNgspiceRunsASmallDeck) {
    TempFolder folder;
    JobResult result = run_job(resistor_job("5eed", "1.8"), folder.path() / "w0", RunSettings{});
    std::cout << "tiny deck ran in " << result.seconds << " s\n";
    EXPECT_TRUE(result.ok) << joined(result.errors) << result.log;
    ASSERT_EQ(result.outputs.count("out.txt"), 1u);
    EXPECT_NE(result.outputs["out.txt"].find("1.80000000e+00"), std::string::npos) << result.outputs["out.txt"];
    EXPECT_NE(result.log.find("Circuit: * probecap 5eed"), std::string::npos);
    EXPECT_EQ(read_text(folder.path() / "w0/ngspice.log"), result.log);
    EXPECT_EQ(read_text(folder.path() / "w0/deck.sp").substr(0, 16), "* probecap 5eed\n");
    EXPECT_GT(result.seconds, 0.0);
}

TEST(Runner, RealNgspiceBadModelFails) {
    TempFolder folder;
    Job job = resistor_job("badmodel", "1.8");
    job.body = "v1 1 0 1.8\nm1 1 1 0 0 nokit_nfet w=1 l=1\n.control\nop\nwrdata out.txt v(1)\nquit\n.endc\n.end\n";
    JobResult result = run_job(job, folder.path(), RunSettings{});
    EXPECT_FALSE(result.ok);
    EXPECT_TRUE(has_error(result.errors, "could not find a valid modelname")) << joined(result.errors);
    EXPECT_TRUE(has_error(result.errors, "status 1")) << joined(result.errors);
}

TEST(Runner, RealNgspiceFailedMeasureFails) {
    TempFolder folder;
    Job job = resistor_job("badmeasure", "1.8");
    job.body =
        "v1 1 0 pulse(0 1.8 1n 1n 1n 5n 20n)\nr1 1 0 1k\n.tran 0.1n 10n\n.control\nrun\n"
        "meas tran tcross when v(1)=5 rise=1\nwrdata out.txt v(1)\nquit\n.endc\n.end\n";
    JobResult result = run_job(job, folder.path(), RunSettings{});
    EXPECT_FALSE(result.ok);
    EXPECT_TRUE(has_error(result.errors, "failed!")) << joined(result.errors);
    EXPECT_TRUE(has_error(result.errors, "Error: measure")) << joined(result.errors);
}

TEST(Runner, RealNgspiceStalledTransientFails) {
    TempFolder folder;
    Job job = resistor_job("stalled", "1.8");
    job.body =
        "v1 1 0 pulse(0 1 1n 1f 1f 5n 20n)\nb1 2 0 v = (v(1) > 0.5) ? 1e6*sin(1e18*time) : 0\n"
        "r2 2 0 1k\nc2 2 0 1p\n.options itl4=3 reltol=1e-9\n.tran 1p 3n\n.control\nrun\n"
        "wrdata out.txt v(2)\nquit\n.endc\n.end\n";
    JobResult result = run_job(job, folder.path(), RunSettings{});
    EXPECT_FALSE(result.ok);
    EXPECT_TRUE(has_error(result.errors, "Timestep too small")) << joined(result.errors) << result.log;
}

TEST(Runner, RealNgspiceWithoutOutputFails) {
    TempFolder folder;
    Job job = resistor_job("silent", "1.8");
    job.body = "v1 1 0 1.8\nr1 1 0 1k\n.control\nop\nquit\n.endc\n.end\n";
    JobResult result = run_job(job, folder.path(), RunSettings{});
    EXPECT_FALSE(result.ok);
    EXPECT_TRUE(has_error(result.errors, "out.txt was not written")) << joined(result.errors);
}

TEST(Runner, StaleOutputOfAnotherDeckIsCleared) {
    TempFolder folder;
    fs::create_directories(folder.path() / "leftover");
    std::ofstream(folder.path() / "out.txt") << " 3.3e+00  3.3e+00\n";
    std::ofstream(folder.path() / "leftover/deck.sp") << "* probecap otherkey\n";

    Job job = resistor_job("fresh", "1.8");
    job.body = "v1 1 0 1.8\nr1 1 0 1k\n.control\nop\nquit\n.endc\n.end\n";
    JobResult result = run_job(job, folder.path(), RunSettings{});
    EXPECT_FALSE(result.ok);
    EXPECT_TRUE(has_error(result.errors, "out.txt was not written")) << joined(result.errors);
    EXPECT_FALSE(fs::exists(folder.path() / "leftover"));
}

TEST(Runner, FakeNgspiceWithAnotherKeyIsRefused) {
    TempFolder folder;
    fs::path fake = write_script(folder.path(), "ngspice",
                                 "echo 'Circuit: * probecap OTHERKEY'\necho ' 1.8e+00' > out.txt\n");
    RunSettings settings;
    settings.ngspice = fake.string();

    JobResult result = run_job(resistor_job("k1", "1.8"), folder.path() / "w0", settings);
    EXPECT_FALSE(result.ok);
    EXPECT_TRUE(has_error(result.errors, "another deck")) << joined(result.errors);
    EXPECT_EQ(result.outputs.count("out.txt"), 1u);
}

TEST(Runner, FakeNgspiceSeesItsOwnEnvironment) {
    TempFolder folder;
    fs::path fake = write_script(folder.path(), "ngspice",
                                 "echo \"Circuit: $(head -n 1 \"$3\")\"\n"
                                 "echo \"$*|$(pwd)|$HOME|$OMP_NUM_THREADS\" > out.txt\n");
    RunSettings settings;
    settings.ngspice = fake.string();

    fs::path place = folder.path() / "w1";
    JobResult result = run_job(resistor_job("k1", "1.8"), place, settings);
    EXPECT_TRUE(result.ok) << joined(result.errors) << result.log;
    std::string expected = "-b -n deck.sp|" + fs::canonical(place).string() + "|" + fs::absolute(place).string() + "|1\n";
    EXPECT_EQ(result.outputs["out.txt"], expected);
}

TEST(Runner, MissingNgspiceThrows) {
    TempFolder folder;
    RunSettings settings;
    settings.ngspice = "probecap-no-such-ngspice";
    EXPECT_THROW(run_job(resistor_job("k1", "1.8"), folder.path(), settings), std::runtime_error);
}

TEST(JobPoolTest, PoolsUnderOneParentGetTheirOwnRoots) {
    TempFolder parent;
    fs::path first_root;
    {
        JobPool first(parent.path(), RunSettings{});
        JobPool second(parent.path(), RunSettings{});
        first_root = first.root();
        std::cout << "run roots: " << first.root().filename() << " " << second.root().filename() << "\n";
        EXPECT_NE(first.root(), second.root());
        EXPECT_EQ(first.root().parent_path(), fs::absolute(parent.path()));
        EXPECT_EQ(first.root().filename().string().rfind("run-" + std::to_string(::getpid()) + "-", 0), 0u);
        EXPECT_TRUE(fs::is_directory(first.root() / "w0"));
        EXPECT_TRUE(fs::is_directory(first.root() / "w1"));
        EXPECT_FALSE(fs::exists(first.root() / "w2"));
    }
    EXPECT_FALSE(fs::exists(first_root));
}

TEST(JobPoolTest, BadSetupThrows) {
    TempFolder folder;
    std::ofstream(folder.path() / "plain") << "not a folder\n";
    EXPECT_ANY_THROW(JobPool(folder.path() / "plain", RunSettings{}));
    EXPECT_THROW(JobPool(folder.path(), RunSettings{}, 0), std::invalid_argument);
}

TEST(JobPoolTest, ResultsComeBackInJobOrder) {
    TempFolder parent;
    JobPool pool(parent.path(), RunSettings{});
    std::vector<Job> jobs;
    for (int i = 1; i <= 5; ++i) jobs.push_back(resistor_job("order" + std::to_string(i), std::to_string(i)));

    std::set<std::size_t> counts;
    pool.on_done = [&counts](const Job& job, const JobResult& result, std::size_t done, std::size_t total) {
        std::cout << "[" << done << "/" << total << "] " << job.label << (result.ok ? " ok" : " failed") << "\n";
        EXPECT_EQ(total, 5u);
        counts.insert(done);
    };

    auto results = pool.run(jobs);
    ASSERT_EQ(results.size(), 5u);
    for (int i = 0; i < 5; ++i) {
        EXPECT_TRUE(results[i].ok) << joined(results[i].errors);
        std::string expected = " " + std::to_string(i + 1) + ".00000000e+00";
        EXPECT_EQ(results[i].outputs["out.txt"].rfind(expected, 0), 0u) << results[i].outputs["out.txt"];
    }
    EXPECT_EQ(counts, (std::set<std::size_t>{1, 2, 3, 4, 5}));
}

TEST(JobPoolTest, WorkerFailureBecomesAFailedResult) {
    TempFolder parent;
    RunSettings settings;
    settings.ngspice = "probecap-no-such-ngspice";
    JobPool pool(parent.path(), settings, 3);
    auto results = pool.run({resistor_job("a", "1"), resistor_job("b", "2")});
    ASSERT_EQ(results.size(), 2u);
    for (const auto& result : results) {
        EXPECT_FALSE(result.ok);
        EXPECT_TRUE(has_error(result.errors, "not found on PATH")) << joined(result.errors);
    }
    EXPECT_TRUE(has_error(results[1].errors, "divider 2"));
}

TEST(JobPoolTest, CallbackFailureReachesTheCaller) {
    TempFolder parent;
    JobPool pool(parent.path(), RunSettings{}, 1);
    pool.on_done = [](const Job&, const JobResult&, std::size_t, std::size_t) {
        throw std::runtime_error("report failed");
    };
    EXPECT_THROW(pool.run({resistor_job("c1", "1"), resistor_job("c2", "2")}), std::runtime_error);
}
