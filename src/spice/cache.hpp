#pragma once

#include <filesystem>
#include <memory>
#include <optional>
#include <string>
#include <vector>

namespace wwd::spice {

class Sha256 {
 public:
  Sha256();
  ~Sha256();
  Sha256(const Sha256&) = delete;
  Sha256& operator=(const Sha256&) = delete;

  void add(const std::string& data);
  std::string hex();  // finishes the digest

 private:
  struct Context;
  std::unique_ptr<Context> context_;
};

std::string sha256Hex(const std::string& data);

// Paths named by .include, .inc and .lib PATH SECTION lines, resolved against baseDir.
// Throws RunError naming source and the path when an included file is missing.
std::vector<std::filesystem::path> includedFiles(const std::string& text,
                                                 const std::filesystem::path& baseDir,
                                                 const std::string& source);

// Writes through a temporary name unique to this process and a rename, making
// the folder first, so a reader never sees a partial file
void writeFileAtomically(const std::filesystem::path& path, const std::string& text);

std::optional<std::string> readCacheEntry(const std::filesystem::path& cacheDir,
                                          const std::string& key);

// Writes under a temporary name and renames, so a reader never sees a partial entry
void writeCacheEntry(const std::filesystem::path& cacheDir, const std::string& key,
                     const std::string& text, const std::string& uniqueTag);

}  // namespace wwd::spice
