#include <gtest/gtest.h>

#include <atomic>
#include <filesystem>
#include <optional>
#include <set>
#include <string>
#include <thread>
#include <vector>

#include "spice/cache.hpp"
#include "support.hpp"
#include "util/files.hpp"
#include "util/reporter.hpp"

namespace {

namespace fs = std::filesystem;
using wwd::spice::cacheEntryPath;
using wwd::spice::readCacheEntry;
using wwd::spice::writeCacheEntry;

const std::string kKey = "0123456789abcdef0123456789abcdef0123456789abcdef0123456789abcdef";

TEST(CacheEntry, WrittenEntryReadsBackAndMissingIsNone) {
  TempFolder folder;
  fs::path cache = folder.path() / "cache" / "deep";
  EXPECT_FALSE(readCacheEntry(cache, kKey).has_value());

  writeCacheEntry(cache, kKey, "d = 6.93e-11\n");
  EXPECT_EQ(cacheEntryPath(cache, kKey), cache / (kKey + ".txt"));
  std::optional<std::string> text = readCacheEntry(cache, kKey);
  ASSERT_TRUE(text.has_value());
  EXPECT_EQ(*text, "d = 6.93e-11\n");
  EXPECT_FALSE(readCacheEntry(cache, "f" + kKey.substr(1)).has_value());
}

// Two writers replace one entry many times while a reader watches it. Every
// read must be one whole text, and no temporary may be left behind.
TEST(CacheEntry, TwoThreadsWritingOneEntryLeaveItWhole) {
  TempFolder folder;
  fs::path cache = folder.path() / "cache";
  const std::string first(1 << 20, 'a');
  const std::string second = std::string(1 << 19, 'b') + "\n" + std::string(1 << 19, 'c');
  const int rounds = 40;

  std::atomic<int> writing{2};
  std::atomic<int> reads{0}, torn{0};
  std::vector<std::string> failures(2);
  auto writer = [&](const std::string& text, std::string& failure) {
    try {
      for (int round = 0; round < rounds; ++round) writeCacheEntry(cache, kKey, text);
    } catch (const std::exception& error) {
      failure = error.what();
    }
    --writing;
  };
  std::thread one(writer, std::cref(first), std::ref(failures[0]));
  std::thread two(writer, std::cref(second), std::ref(failures[1]));
  while (writing > 0) {
    std::optional<std::string> text = readCacheEntry(cache, kKey);
    if (!text) continue;
    ++reads;
    if (*text != first && *text != second) ++torn;
  }
  one.join();
  two.join();

  EXPECT_EQ(failures[0], "");
  EXPECT_EQ(failures[1], "");
  EXPECT_EQ(torn, 0) << "of " << reads << " reads";
  std::optional<std::string> last = readCacheEntry(cache, kKey);
  ASSERT_TRUE(last.has_value());
  EXPECT_TRUE(*last == first || *last == second) << last->size() << " bytes";

  std::set<std::string> names;
  for (const auto& entry : fs::directory_iterator(cache)) names.insert(entry.path().filename().string());
  EXPECT_EQ(names, std::set<std::string>{kKey + ".txt"});
}

// A file where the cache folder should be cannot be written, even by root
TEST(CacheEntry, UnwritableCacheFolderIsAnError) {
  TempFolder folder;
  std::string blocker = folder.file("cache", "not a folder\n");
  for (const fs::path& cache : {fs::path(blocker), fs::path(blocker) / "below"}) {
    try {
      writeCacheEntry(cache, kKey, "d = 1e-11\n");
      ADD_FAILURE() << cache << " gave no error";
    } catch (const wwd::report::Error& error) {
      EXPECT_EQ(error.id(), 1000) << error.what();
      EXPECT_NE(error.text().find("cannot make folder " + cache.string()), std::string::npos) << error.what();
    }
  }
  EXPECT_EQ(wwd::util::readFile(blocker), "not a folder\n");
}

}  // namespace
