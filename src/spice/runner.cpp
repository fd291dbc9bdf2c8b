#include "spice/runner.hpp"

#include <fcntl.h>
#include <spawn.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cerrno>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <optional>
#include <sstream>
#include <thread>

#include "spice/cache.hpp"
#include "util/files.hpp"
#include "util/reporter.hpp"
#include "util/text.hpp"

namespace wwd::spice {

namespace fs = std::filesystem;

namespace {

// PROCESSES

class SpawnActions {
 public:
  SpawnActions() { posix_spawn_file_actions_init(&actions_); }
  ~SpawnActions() { posix_spawn_file_actions_destroy(&actions_); }
  SpawnActions(const SpawnActions&) = delete;
  SpawnActions& operator=(const SpawnActions&) = delete;

  posix_spawn_file_actions_t* get() { return &actions_; }

 private:
  posix_spawn_file_actions_t actions_;
};

struct ChildExit {
  int status = 0;
  double cpuSeconds = 0;
};

pid_t spawn(const std::vector<std::string>& words, SpawnActions& actions) {
  std::vector<char*> argv;
  for (const std::string& word : words) argv.push_back(const_cast<char*>(word.c_str()));
  argv.push_back(nullptr);

  pid_t pid = 0;
  int error = posix_spawnp(&pid, argv[0], actions.get(), nullptr, argv.data(), environ);
  if (error != 0) report::error(1180, "cannot start {}: {}", words[0], std::strerror(error));
  return pid;
}

ChildExit waitChild(pid_t pid) {
  ChildExit exit;
  struct rusage usage {};
  while (wait4(pid, &exit.status, 0, &usage) < 0)
    if (errno != EINTR) report::error(1181, "cannot wait for ngspice: {}", std::strerror(errno));
  exit.cpuSeconds = double(usage.ru_utime.tv_sec) + 1e-6 * double(usage.ru_utime.tv_usec) +
                    double(usage.ru_stime.tv_sec) + 1e-6 * double(usage.ru_stime.tv_usec);
  return exit;
}

bool exitedCleanly(int status) { return WIFEXITED(status) && WEXITSTATUS(status) == 0; }

std::string describeExit(int status) {
  if (WIFEXITED(status)) return "exit status " + std::to_string(WEXITSTATUS(status));
  if (WIFSIGNALED(status)) return std::string("killed by ") + strsignal(WTERMSIG(status));
  return "stopped with wait status " + std::to_string(status);
}

// The child runs in another folder, so a relative program path is made absolute first
std::string executable(const std::string& word) {
  if (word.find('/') == std::string::npos) return word;
  return fs::absolute(word).string();
}

std::vector<std::string> splitWords(const std::string& text) {
  std::istringstream in(text);
  std::vector<std::string> words;
  for (std::string word; in >> word;) words.push_back(word);
  return words;
}

std::string readVersion(const std::string& ngspice) {
  for (const char* flag : {"-v", "--version"}) {
    int ends[2];
    if (pipe2(ends, O_CLOEXEC) != 0)
      report::error(1182, "cannot make a pipe: {}", std::strerror(errno));

    SpawnActions actions;
    posix_spawn_file_actions_addopen(actions.get(), 0, "/dev/null", O_RDONLY, 0);
    posix_spawn_file_actions_adddup2(actions.get(), ends[1], 1);
    posix_spawn_file_actions_adddup2(actions.get(), ends[1], 2);
    pid_t pid = 0;
    try {
      pid = spawn({executable(ngspice), flag}, actions);
    } catch (...) {
      close(ends[0]);
      close(ends[1]);
      throw;
    }
    close(ends[1]);

    std::string output;
    char buffer[4096];
    for (ssize_t count; (count = read(ends[0], buffer, sizeof buffer)) != 0;) {
      if (count < 0 && errno == EINTR) continue;
      if (count < 0) break;
      output.append(buffer, std::size_t(count));
    }
    close(ends[0]);
    waitChild(pid);

    std::istringstream lines(output);
    for (std::string line; std::getline(lines, line);) {
      if (line.find("ngspice") == std::string::npos) continue;
      std::size_t start = line.find_first_not_of("* \t");
      std::size_t end = line.find_last_not_of(" \t\r");
      return line.substr(start, end - start + 1);
    }
  }
  report::error(1183, "cannot read the version of {} from -v or --version", ngspice);
}

// OUTPUT CHECK

// source names the output in messages: its file, or "output of run NAME"
RunResult checkOutput(const RunRequest& request, const std::string& output, const std::string& source) {
  if (request.expected.empty())
    report::error(1184, "run {}: no expected names, so no output can be accepted", request.name);
  if (request.iterations < 1)
    report::error(1185, "run {}: iterations is {}, at least 1 is needed", request.name, request.iterations);

  RunResult result;
  result.name = request.name;
  for (const std::string& name : request.expected) {
    if (name.empty() || name.find_first_of(" \t=") != std::string::npos)
      report::error(1186, "run {}: expected name '{}' cannot be printed as name = value", request.name, name);
    if (!result.values.emplace(name, std::vector<double>{}).second)
      report::error(1187, "run {}: expected name {} is listed twice", request.name, name);
  }

  std::istringstream lines(output);
  std::string line;
  for (int lineNumber = 1; std::getline(lines, line); ++lineNumber) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.find("failed") != std::string::npos || line.find("Error") != std::string::npos)
      report::fileError(1188, source, lineNumber, "ngspice reports '{}'", line);

    // name = value
    std::size_t start = line.find_first_not_of(" \t");
    if (start == std::string::npos) continue;
    std::size_t nameEnd = line.find_first_of(" \t=", start);
    if (nameEnd == std::string::npos) continue;
    std::size_t equals = line.find_first_not_of(" \t", nameEnd);
    if (equals == std::string::npos || line[equals] != '=') continue;
    auto slot = result.values.find(line.substr(start, nameEnd - start));
    if (slot == result.values.end()) continue;

    std::string value = util::trim(line.substr(equals + 1));
    if (value.empty()) report::fileError(1189, source, lineNumber, "{} has no value in '{}'", slot->first, line);
    char* stop = nullptr;
    double number = std::strtod(value.c_str(), &stop);
    if (stop != value.c_str() + value.size())
      report::fileError(1190, source, lineNumber, "{} has a garbled value in '{}'", slot->first, line);
    if (!std::isfinite(number))
      report::fileError(1191, source, lineNumber, "{} is not finite in '{}'", slot->first, line);
    slot->second.push_back(number);
  }

  for (const std::string& name : request.expected) {
    std::size_t count = result.values[name].size();
    if (count == 0) report::error(1192, "{} is missing from {}", name, source);
    if (count != std::size_t(request.iterations))
      report::error(1193, "{} is printed {} times in {}, {} expected", name, count, source, request.iterations);
  }
  return result;
}

// ONE RUN

struct Slot {
  std::string key;
  fs::path folder;
  std::optional<RunResult> result;
  std::string reason;
  bool started = false;
  double cpuSeconds = 0;
};

void runOne(const RunRequest& request, const std::vector<std::string>& command, const fs::path& cacheDir,
            Slot& slot) {
  std::error_code error;
  fs::remove_all(slot.folder, error);
  if (!error) fs::create_directories(slot.folder, error);
  if (error) report::error(1194, "cannot make run folder {}: {}", slot.folder.string(), error.message());

  util::writeFileAtomically((slot.folder / "deck.sp").string(), request.deck);
  util::writeFileAtomically((slot.folder / ".spiceinit").string(), "set num_threads=1\n");

  SpawnActions actions;
  posix_spawn_file_actions_addchdir_np(actions.get(), slot.folder.c_str());
  posix_spawn_file_actions_addopen(actions.get(), 0, "/dev/null", O_RDONLY, 0);
  posix_spawn_file_actions_addopen(actions.get(), 1, "run.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
  posix_spawn_file_actions_adddup2(actions.get(), 1, 2);
  posix_spawn_file_actions_addclosefrom_np(actions.get(), 3);

  pid_t pid = spawn(command, actions);
  slot.started = true;
  ChildExit exit = waitChild(pid);
  slot.cpuSeconds = exit.cpuSeconds;

  fs::path logFile = slot.folder / "run.log";
  std::string log = util::readFile(logFile.string(), "ngspice log");
  std::optional<RunResult> result;
  std::string reason;
  try {
    result = checkOutput(request, log, logFile.string());
  } catch (const report::Error& rejection) {
    reason = rejection.what();
  }
  if (!exitedCleanly(exit.status))
    reason = describeExit(exit.status) + (reason.empty() ? "" : ", and " + reason);
  if (!reason.empty()) {
    slot.reason = reason;
    return;
  }

  writeCacheEntry(cacheDir, slot.key, log);
  slot.result = std::move(result);
}

}  // namespace

// RUNNER

Runner::Runner(RunnerOptions options) : options_(std::move(options)) {
  if (options_.jobs < 0) report::error(1195, "jobs is {}, must be 0 or more", options_.jobs);
  if (options_.ngspice.empty()) report::error(1196, "no ngspice program given");
  if (options_.rootDir.empty()) options_.rootDir = fs::current_path();
  // included files are keyed by their canonical paths, so the root is canonical too
  options_.rootDir = fs::weakly_canonical(fs::absolute(options_.rootDir));
}

std::string Runner::portable(const std::string& text) const {
  std::string root = options_.rootDir.string();
  if (root.empty() || root == "/") return text;
  if (root.back() != '/') root += '/';
  std::string result;
  std::size_t position = 0;
  for (std::size_t found; (found = text.find(root, position)) != std::string::npos; position = found + root.size())
    result.append(text, position, found - position).append("<root>/");
  return result.append(text, position, std::string::npos);
}

void Runner::reportProgress(const RunRequest& request, const std::string& outcome) {
  std::lock_guard<std::recursive_mutex> lock(state_);
  ++finished_;
  if (!options_.progress) return;
  std::fprintf(stderr, "[%zu of %zu] %s: %s\n", finished_, submitted_,
               (request.label.empty() ? request.name : request.label).c_str(), outcome.c_str());
  std::fflush(stderr);
}

void Runner::hashFile(const fs::path& file, std::vector<std::string>& order, std::set<std::string>& seen) {
  std::string path = file.string();
  if (!seen.insert(path).second) return;

  // Stat before reading, so an edit during the read leaves a stale stamp and a second hash
  std::error_code error;
  FileStamp stamp{fs::last_write_time(file, error), 0};
  if (!error) stamp.size = fs::file_size(file, error);
  if (error) report::error(1197, "cannot stat {}: {}", path, error.message());

  auto known = fileStamps_.find(path);
  if (known == fileStamps_.end() || known->second.modified != stamp.modified ||
      known->second.size != stamp.size) {
    std::string text = util::readFile(path, "included file");
    std::vector<std::string> includes;
    for (const fs::path& included : includedFiles(text, file.parent_path(), path))
      includes.push_back(fs::canonical(included).string());
    fileHashes_[path] = sha256Hex(text);
    fileIncludes_[path] = includes;
    fileStamps_[path] = stamp;
  }

  order.push_back(path);
  std::vector<std::string> includes = fileIncludes_[path];
  for (const std::string& included : includes) hashFile(included, order, seen);
}

int Runner::runsStarted() const {
  std::lock_guard<std::recursive_mutex> lock(state_);
  return runsStarted_;
}

double Runner::cpuSeconds() const {
  std::lock_guard<std::recursive_mutex> lock(state_);
  return cpuSeconds_;
}

std::size_t Runner::jobs() const {
  return options_.jobs > 0 ? std::size_t(options_.jobs) : std::max(1u, std::thread::hardware_concurrency());
}

void Runner::acquireProcess() {
  std::unique_lock<std::mutex> lock(processes_);
  processFree_.wait(lock, [this] { return busy_ < jobs(); });
  ++busy_;
}

void Runner::releaseProcess() {
  {
    std::lock_guard<std::mutex> lock(processes_);
    --busy_;
  }
  processFree_.notify_one();
}

std::string Runner::cacheKey(const RunRequest& request) {
  std::lock_guard<std::recursive_mutex> lock(state_);
  if (version_.empty()) version_ = readVersion(options_.ngspice);

  std::vector<std::string> order;
  std::set<std::string> seen;
  for (const fs::path& included : includedFiles(request.deck, fs::current_path(), "deck " + request.name))
    hashFile(fs::canonical(included), order, seen);

  // Length prefixes keep one field from running into the next
  Sha256 hash;
  auto field = [&hash](const std::string& text) { hash.add(std::to_string(text.size()) + ":" + text); };
  field(portable(request.deck));
  field(version_);
  for (const std::string& path : order) {
    field(portable(path));
    field(fileHashes_[path]);
  }
  return hash.hex();
}

std::vector<RunResult> Runner::run(const std::vector<RunRequest>& requests) {
  std::vector<RunOutcome> outcomes = runEach(requests);
  std::vector<RunResult> results;
  std::string rejected;
  int rejectedCount = 0;
  for (RunOutcome& outcome : outcomes) {
    if (outcome.result) {
      results.push_back(std::move(*outcome.result));
      continue;
    }
    ++rejectedCount;
    rejected += "\n  " + outcome.error;
  }
  if (rejectedCount > 0)
    report::error(1200, "{} of {} runs rejected:{}", rejectedCount, requests.size(), rejected);
  return results;
}

std::vector<RunOutcome> Runner::runEach(const std::vector<RunRequest>& requests) {
  std::set<std::string> names;
  for (const RunRequest& request : requests) {
    const std::string& name = request.name;
    if (name.empty() || name == "." || name == ".." || name.find('/') != std::string::npos)
      report::error(1198, "run name '{}' cannot name a run folder", name);
    if (!names.insert(name).second) report::error(1199, "run name {} is used twice", name);
  }
  {
    std::lock_guard<std::recursive_mutex> lock(state_);
    if (version_.empty()) version_ = readVersion(options_.ngspice);
    submitted_ += requests.size();
  }

  // Keys and cache hits
  fs::path workDir = fs::absolute(options_.workDir);
  std::vector<Slot> slots(requests.size());
  std::vector<std::size_t> pending;
  for (std::size_t i = 0; i < requests.size(); ++i) {
    Slot& slot = slots[i];
    slot.folder = workDir / requests[i].name;
    try {
      slot.key = cacheKey(requests[i]);
    } catch (const std::exception& failure) {
      slot.reason = failure.what();
      continue;
    }

    // An entry written for other expected names or counts can fail here, and the deck is run again
    if (std::optional<std::string> text = readCacheEntry(options_.cacheDir, slot.key)) {
      try {
        slot.result = checkOutput(requests[i], *text, cacheEntryPath(options_.cacheDir, slot.key).string());
        slot.result->fromCache = true;
        reportProgress(requests[i], "from the cache");
        continue;
      } catch (const report::Error&) {
      }
    }
    pending.push_back(i);
  }

  // Worker pool
  std::vector<std::string> command = splitWords(options_.launcher);
  command.push_back(executable(options_.ngspice));
  command.push_back("-b");
  command.push_back("deck.sp");
  command.front() = executable(command.front());

  std::atomic<std::size_t> next{0};
  auto work = [&] {
    for (std::size_t p; (p = next++) < pending.size();) {
      std::size_t i = pending[p];
      acquireProcess();
      auto started = std::chrono::steady_clock::now();
      try {
        runOne(requests[i], command, options_.cacheDir, slots[i]);
      } catch (const std::exception& failure) {
        slots[i].reason = failure.what();
      }
      releaseProcess();
      char outcome[96];
      std::snprintf(outcome, sizeof outcome, "%s in %.1f s", slots[i].result ? "ran" : "REJECTED",
                    std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count());
      reportProgress(requests[i], outcome);
    }
  };
  std::vector<std::thread> workers;
  for (std::size_t w = 0; w < std::min(jobs(), pending.size()); ++w) workers.emplace_back(work);
  for (std::thread& worker : workers) worker.join();

  // Totals and outcomes
  std::lock_guard<std::recursive_mutex> lock(state_);
  std::vector<RunOutcome> outcomes(slots.size());
  for (std::size_t i = 0; i < slots.size(); ++i) {
    Slot& slot = slots[i];
    runsStarted_ += slot.started ? 1 : 0;
    cpuSeconds_ += slot.cpuSeconds;
    if (slot.result) {
      slot.result->key = slot.key;
      outcomes[i].result = std::move(slot.result);
      continue;
    }
    outcomes[i].error = requests[i].name + " (" +
                        (slot.key.empty() ? std::string("not started") : slot.folder.string()) + "): " + slot.reason;
  }
  return outcomes;
}

RunResult parseOutput(const RunRequest& request, const std::string& output) {
  return checkOutput(request, output, "output of run " + request.name);
}

}  // namespace wwd::spice
