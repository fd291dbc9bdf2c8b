#include "spice/cache.hpp"

#include <openssl/evp.h>

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>

#include "util/files.hpp"
#include "util/reporter.hpp"
#include "util/text.hpp"

namespace wwd::spice {

namespace fs = std::filesystem;

// HASHING

struct Sha256::Context {
  EVP_MD_CTX* digest = nullptr;
};

Sha256::Sha256() : context_(std::make_unique<Context>()) {
  context_->digest = EVP_MD_CTX_new();
  if (!context_->digest || EVP_DigestInit_ex(context_->digest, EVP_sha256(), nullptr) != 1)
    report::error(1100, "cannot start a SHA-256 digest");
}

Sha256::~Sha256() { EVP_MD_CTX_free(context_->digest); }

void Sha256::add(const std::string& data) {
  if (EVP_DigestUpdate(context_->digest, data.data(), data.size()) != 1)
    report::error(1101, "SHA-256 update failed");
}

std::string Sha256::hex() {
  unsigned char digest[EVP_MAX_MD_SIZE];
  unsigned int length = 0;
  if (EVP_DigestFinal_ex(context_->digest, digest, &length) != 1)
    report::error(1102, "SHA-256 final failed");

  static const char digits[] = "0123456789abcdef";
  std::string text;
  for (unsigned int i = 0; i < length; ++i) {
    text += digits[digest[i] >> 4];
    text += digits[digest[i] & 15];
  }
  return text;
}

std::string sha256Hex(const std::string& data) {
  Sha256 hash;
  hash.add(data);
  return hash.hex();
}

// INCLUDE LINES

namespace {

// Reads a bare or quoted word at position, moving position past it
std::string nextWord(const std::string& line, std::size_t& position) {
  while (position < line.size() && std::isspace((unsigned char)line[position])) ++position;
  if (position >= line.size()) return {};

  char quote = line[position];
  if (quote == '"' || quote == '\'') {
    std::size_t close = line.find(quote, position + 1);
    if (close == std::string::npos) close = line.size();
    std::string word = line.substr(position + 1, close - position - 1);
    position = std::min(close + 1, line.size());
    return word;
  }

  std::size_t start = position;
  while (position < line.size() && !std::isspace((unsigned char)line[position])) ++position;
  return line.substr(start, position - start);
}

}  // namespace

std::vector<fs::path> includedFiles(const std::string& text, const fs::path& baseDir,
                                    const std::string& source) {
  std::vector<fs::path> files;
  std::istringstream lines(text);
  std::string line;

  while (std::getline(lines, line)) {
    std::size_t position = 0;
    std::string command = util::lowerCase(nextWord(line, position));
    if (command != ".include" && command != ".inc" && command != ".lib") continue;

    std::string name = nextWord(line, position);
    if (name.empty()) continue;

    // A .lib with one word opens a section of a library file, it names no file
    if (command == ".lib" && nextWord(line, position).empty()) continue;

    fs::path file = (baseDir / name).lexically_normal();  // an absolute name replaces baseDir
    if (!fs::is_regular_file(file))
      report::error(1103, "{} includes {}, which is missing", source, file.string());
    files.push_back(file);
  }
  return files;
}

// CACHE ENTRIES

fs::path cacheEntryPath(const fs::path& cacheDir, const std::string& key) {
  return cacheDir / (key + ".txt");
}

std::optional<std::string> readCacheEntry(const fs::path& cacheDir, const std::string& key) {
  fs::path file = cacheEntryPath(cacheDir, key);
  std::ifstream in(file, std::ios::binary);
  if (!in) return std::nullopt;
  std::ostringstream text;
  text << in.rdbuf();
  if (in.bad()) return std::nullopt;
  return text.str();
}

void writeCacheEntry(const fs::path& cacheDir, const std::string& key, const std::string& text) {
  util::writeFileAtomically(cacheEntryPath(cacheDir, key).string(), text);
}

}  // namespace wwd::spice
