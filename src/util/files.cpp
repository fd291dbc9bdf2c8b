#include "util/files.hpp"

#include <unistd.h>

#include <atomic>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <system_error>

#include "util/reporter.hpp"

namespace wwd::util {

namespace fs = std::filesystem;

void writeFileAtomically(const std::string& path, const std::string& text) {
  static std::atomic<unsigned long> counter{0};
  fs::path target(path);
  std::error_code failure;
  if (target.has_parent_path()) {
    fs::create_directories(target.parent_path(), failure);
    if (failure) report::error(1000, "cannot make folder {}: {}", target.parent_path().string(), failure.message());
  }

  char host[256] = {};
  gethostname(host, sizeof host - 1);
  fs::path temporary = path + ".tmp." + host + "." + std::to_string(getpid()) + "." + std::to_string(counter++);
  {
    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    out << text;
    out.close();
    if (!out) {
      fs::remove(temporary, failure);
      report::error(1001, "cannot write {}", temporary.string());
    }
  }

  fs::rename(temporary, target, failure);
  if (failure) {
    std::error_code ignored;
    fs::remove(temporary, ignored);
    report::error(1002, "cannot rename {} to {}: {}", temporary.string(), path, failure.message());
  }
}

std::string readFile(const std::string& path, const std::string& what) {
  std::ifstream in(path, std::ios::binary);
  if (!in) report::error(1003, "cannot read {} {}", what, path);
  std::ostringstream text;
  text << in.rdbuf();
  if (in.bad()) report::error(1004, "read of {} {} failed", what, path);
  return text.str();
}

}  // namespace wwd::util
