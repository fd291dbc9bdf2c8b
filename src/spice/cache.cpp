#include "spice/cache.hpp"

#include <openssl/evp.h>
#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>

#include "spice/runner.hpp"

namespace wwd::spice {

namespace fs = std::filesystem;

// HASHING

struct Sha256::Context {
  EVP_MD_CTX* digest = nullptr;
};

Sha256::Sha256() : context_(std::make_unique<Context>()) {
  context_->digest = EVP_MD_CTX_new();
  if (!context_->digest || EVP_DigestInit_ex(context_->digest, EVP_sha256(), nullptr) != 1)
    throw std::runtime_error("cannot start a SHA-256 digest");
}

Sha256::~Sha256() { EVP_MD_CTX_free(context_->digest); }

void Sha256::add(const std::string& data) {
  if (EVP_DigestUpdate(context_->digest, data.data(), data.size()) != 1)
    throw std::runtime_error("SHA-256 update failed");
}

std::string Sha256::hex() {
  unsigned char digest[EVP_MAX_MD_SIZE];
  unsigned int length = 0;
  if (EVP_DigestFinal_ex(context_->digest, digest, &length) != 1)
    throw std::runtime_error("SHA-256 final failed");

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

std::string lower(std::string word) {
  for (char& c : word) c = char(std::tolower((unsigned char)c));
  return word;
}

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
    std::string command = lower(nextWord(line, position));
    if (command != ".include" && command != ".inc" && command != ".lib") continue;

    std::string name = nextWord(line, position);
    if (name.empty()) continue;

    // A .lib with one word opens a section of a library file, it names no file
    if (command == ".lib" && nextWord(line, position).empty()) continue;

    fs::path file = (baseDir / name).lexically_normal();  // an absolute name replaces baseDir
    if (!fs::is_regular_file(file))
      throw RunError(source + " includes " + file.string() + ", which is missing");
    files.push_back(file);
  }
  return files;
}

// FILES

void writeFileAtomically(const fs::path& path, const std::string& text) {
  std::error_code error;
  if (path.has_parent_path()) {
    fs::create_directories(path.parent_path(), error);
    if (error) throw std::runtime_error("cannot make folder " + path.parent_path().string() + ": " + error.message());
  }

  fs::path temporary = path.string() + ".tmp." + std::to_string(getpid());
  {
    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    out << text;
    out.close();
    if (!out) {
      fs::remove(temporary, error);
      throw std::runtime_error("cannot write " + temporary.string());
    }
  }

  fs::rename(temporary, path, error);
  if (error) {
    std::error_code ignored;
    fs::remove(temporary, ignored);
    throw std::runtime_error("cannot rename " + temporary.string() + " to " + path.string() + ": " + error.message());
  }
}

// CACHE ENTRIES

std::optional<std::string> readCacheEntry(const fs::path& cacheDir, const std::string& key) {
  fs::path file = cacheDir / (key + ".txt");
  std::ifstream in(file, std::ios::binary);
  if (!in) return std::nullopt;
  std::ostringstream text;
  text << in.rdbuf();
  if (in.bad()) return std::nullopt;
  return text.str();
}

void writeCacheEntry(const fs::path& cacheDir, const std::string& key, const std::string& text,
                     const std::string& uniqueTag) {
  std::error_code error;
  fs::create_directories(cacheDir, error);
  if (error) throw RunError("cannot make cache folder " + cacheDir.string() + ": " + error.message());

  // Host and process id keep temporary names apart on a cache shared by a batch system
  char host[256] = {};
  gethostname(host, sizeof host - 1);
  fs::path final = cacheDir / (key + ".txt");
  std::string suffix = std::string(".tmp.") + host + "." + std::to_string(getpid()) + "." + uniqueTag;
  fs::path temporary = cacheDir / (key + ".txt" + suffix);

  {
    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    out << text;
    out.close();
    if (!out) {
      fs::remove(temporary, error);
      throw RunError("cannot write cache entry " + temporary.string());
    }
  }

  fs::rename(temporary, final, error);
  if (error) {
    std::error_code ignored;
    fs::remove(temporary, ignored);
    throw RunError("cannot rename cache entry to " + final.string() + ": " + error.message());
  }
}

}  // namespace wwd::spice
