#pragma once

#include <string>

namespace wwd::util {

// Writes text through a temporary file in the same folder and a rename, so a
// reader sees the old file or the whole new one. Host, process and a counter
// name the temporary, because a cache folder may be shared by several hosts
// and threads. Parent folders are made.
void writeFileAtomically(const std::string& path, const std::string& text);

// whole file as bytes; a missing or unreadable file is an error naming what it is
std::string readFile(const std::string& path, const std::string& what = "file");

}  // namespace wwd::util
