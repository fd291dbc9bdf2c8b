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
// An included file that is missing is an error naming source and the path.
std::vector<std::filesystem::path> includedFiles(const std::string& text,
                                                 const std::filesystem::path& baseDir,
                                                 const std::string& source);

// key.txt in cacheDir
std::filesystem::path cacheEntryPath(const std::filesystem::path& cacheDir, const std::string& key);

// a missing or unreadable entry is nullopt, so the deck is run again
std::optional<std::string> readCacheEntry(const std::filesystem::path& cacheDir,
                                          const std::string& key);

// key.txt in cacheDir through util::writeFileAtomically, so a reader never sees a partial entry
void writeCacheEntry(const std::filesystem::path& cacheDir, const std::string& key, const std::string& text);

}  // namespace wwd::spice
