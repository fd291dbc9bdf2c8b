#pragma once

#include <map>
#include <string>

#include "charz/charz.hpp"
#include "check/interpolation.hpp"

namespace wwd::check {

struct LibraryFiles {
  std::string liberty;   // a committed full library
  std::string report;    // its characterisation report
  std::string pending;   // signoff/pending
  std::string sample;    // committed sample library; empty: none
};

// Holds a committed library to its report, without simulating: the library's
// SHA-256 equals the recorded one, every written table has a passing unseen
// verdict, every deck filled again from the recorded cells and insertions has
// exactly its recorded cache key, and each cell of the sample equals its cell
// group in the library. options gives the netlists, decks and model folder of
// this checkout; the corner, cells and insertions come from the report.
CheckResult checkLibrary(const LibraryFiles& files, charz::CharzOptions options);

// cell groups of a Liberty file by cell name, each as written
std::map<std::string, std::string> libertyCells(const std::string& path);

}  // namespace wwd::check
