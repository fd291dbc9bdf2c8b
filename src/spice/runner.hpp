#pragma once

#include <condition_variable>
#include <filesystem>
#include <map>
#include <mutex>
#include <optional>
#include <set>
#include <string>
#include <vector>

namespace wwd::spice {

struct RunRequest {
  std::string name;                    // run label and run folder name
  std::string deck;                    // filled deck text
  std::vector<std::string> expected;   // every name must be printed "name = value"
  int iterations = 1;                  // times each expected name must appear
  std::string label{};                 // progress line text, for example cell, arc and side state
};

struct RunResult {
  std::string name;
  std::map<std::string, std::vector<double>> values;  // in print order, one per iteration
  bool fromCache = false;
  std::string key;
};

// result of one run, or the reason it was rejected, which starts with the run name
struct RunOutcome {
  std::optional<RunResult> result;
  std::string error;
};

struct RunnerOptions {
  int jobs = 0;                            // 0 takes the core count
  std::string launcher;                    // command prefix for each run, split on spaces
  std::string ngspice = "ngspice";
  std::filesystem::path workDir = "build/runs";
  std::filesystem::path cacheDir = "build/cache";
  bool progress = false;                   // a line on stderr for every finished run
  std::filesystem::path rootDir;           // paths below it are keyed relative to it; empty: the working folder
};

// run() may be called from several threads at once; together they start at
// most options.jobs ngspice processes.
class Runner {
 public:
  explicit Runner(RunnerOptions options);

  // Runs every request, from the cache where the key matches. Raises one error
  // naming every rejected run after all have finished; a rejected run caches nothing.
  std::vector<RunResult> run(const std::vector<RunRequest>& requests);

  // As run(), with one outcome per request in request order. A rejected run
  // raises nothing, but a bad or repeated run name still does.
  std::vector<RunOutcome> runEach(const std::vector<RunRequest>& requests);

  // SHA-256 of the deck, of every file it includes (followed recursively,
  // hashed again only when its time stamp or size changes) and of the ngspice
  // version. Paths below rootDir enter the key relative to it, so a checkout
  // in another folder gets the same keys.
  std::string cacheKey(const RunRequest& request);

  int runsStarted() const;
  double cpuSeconds() const;

 private:
  struct FileStamp {
    std::filesystem::file_time_type modified;
    std::uintmax_t size = 0;
  };

  void hashFile(const std::filesystem::path& file, std::vector<std::string>& order,
                std::set<std::string>& seen);
  std::size_t jobs() const;
  void acquireProcess();
  void releaseProcess();
  std::string portable(const std::string& text) const;
  void reportProgress(const RunRequest& request, const std::string& outcome);

  RunnerOptions options_;
  std::string version_;
  std::map<std::string, std::string> fileHashes_;
  std::map<std::string, FileStamp> fileStamps_;                   // a changed file is hashed again
  std::map<std::string, std::vector<std::string>> fileIncludes_;
  int runsStarted_ = 0;
  double cpuSeconds_ = 0;
  std::size_t submitted_ = 0;
  std::size_t finished_ = 0;

  mutable std::recursive_mutex state_;   // memo, version and totals
  std::mutex processes_;
  std::condition_variable processFree_;
  std::size_t busy_ = 0;
};

// Parses ngspice output against a request. A name missing, printed the wrong
// number of times, empty or not a finite number is an error, and so is any line
// that holds "failed" or "Error". Messages name the output as "output of run NAME".
RunResult parseOutput(const RunRequest& request, const std::string& output);

}  // namespace wwd::spice
