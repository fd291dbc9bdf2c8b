#include "check/interpolation.hpp"

#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "liberty/reader.hpp"
#include "spice/cache.hpp"
#include "util/files.hpp"
#include "util/reporter.hpp"

namespace wwd::check {

namespace {

using TableKey = std::tuple<std::string, std::string, std::string>;  // cell, arc, table

std::ifstream openOrThrow(const std::string& path) {
  std::ifstream in(path);
  if (!in) report::error(1940, "cannot read {}", path);
  return in;
}

struct Judged {
  double worstRatio = 0;
  double worstPs = 0;
};

struct WrittenTables {
  std::set<TableKey> delays;        // cell, RELATED_OUTPUT, table
  std::set<TableKey> constraints;   // cell, pin, RELATED/TIMING_TYPE/table
};

// timing tables of the written library
WrittenTables readLibertyTables(const std::string& path) {
  static const std::set<std::string> kinds = {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                              "rise_constraint", "fall_constraint"};
  WrittenTables tables;
  std::function<void(const liberty::Group&, const std::string&, const std::string&)> collect =
      [&](const liberty::Group& group, const std::string& cell, const std::string& pin) {
        for (const liberty::Group& child : group.groups) {
          if (child.type == "pin") {
            collect(child, cell, child.firstArgument());
            continue;
          }
          if (child.type != "timing") {
            collect(child, cell, pin);
            continue;
          }
          const std::string& related = child.attribute("related_pin");
          for (const liberty::Group& table : child.groups) {
            if (!kinds.count(table.type)) continue;
            if (table.type == "rise_constraint" || table.type == "fall_constraint")
              tables.constraints.insert({cell, pin, related + "/" + child.attribute("timing_type") + "/" + table.type});
            else
              tables.delays.insert({cell, related + "_" + pin, table.type});
          }
        }
      };

  liberty::Group library = liberty::readLiberty(path);
  for (const liberty::Group* cell : library.requiredChildren("cell")) collect(*cell, cell->firstArgument(), "");
  return tables;
}

// The verdict on one judged table; it fails when it starts with FAIL. A table
// meeting its bound is written unless another table of its arc misses, and a
// table past its bound is left out and listed.
const char* tableVerdict(bool meets, bool inLibrary, bool listed, bool arcMissed) {
  if (meets && !arcMissed) return inLibrary ? "ok" : "FAIL meets its bound but is missing from the library";
  if (meets) return inLibrary ? "FAIL written although its arc misses" : "left out with its arc";
  if (inLibrary) return "FAIL misses its bound but is written";
  return listed ? "left out and listed" : "FAIL left out but not listed as pending";
}

}  // namespace

std::set<std::string> readPendingKeys(const std::string& path) {
  std::ifstream in = openOrThrow(path);
  std::set<std::string> keys;
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string key;
    if (!(words >> key) || key[0] == '#') continue;
    keys.insert(key);
  }
  return keys;
}

CheckResult checkInterpolation(const std::string& reportPath, const std::string& libertyPath,
                               const std::string& pendingPath) {
  charz::Report report = charz::readReport(reportPath);
  CheckResult result = checkInterpolation(report, libertyPath, pendingPath);

  // a report judges only the library it was written with
  CheckResult hash = checkRecordedLibrary(report, libertyPath);
  result.passed = result.passed && hash.passed;
  result.lines.insert(result.lines.begin(), hash.lines.begin(), hash.lines.end());
  return result;
}

CheckResult checkRecordedLibrary(const charz::Report& report, const std::string& libertyPath) {
  CheckResult result;
  std::string hash = spice::sha256Hex(util::readFile(libertyPath, "Liberty file"));
  result.passed = hash == report.libertySha256;
  if (result.passed)
    result.lines.push_back("ok SHA-256 of " + libertyPath + " matches its report");
  else
    result.lines.push_back("FAIL SHA-256 of " + libertyPath + " is " + hash + ", its report records " +
                           report.libertySha256);
  return result;
}

CheckResult checkInterpolation(const charz::Report& report, const std::string& libertyPath, const std::string& pendingPath) {
  const std::string& library = report.library;
  std::map<TableKey, Judged> judged;
  for (const charz::TableResult& table : report.tables)
    judged[{table.cell, table.arc, table.table}] = {table.worstRatio, table.worstError * 1e12};
  WrittenTables tables = readLibertyTables(libertyPath);
  const std::set<TableKey>& written = tables.delays;
  std::set<std::string> pending = readPendingKeys(pendingPath);

  // arcs with any table past its bound
  std::set<std::pair<std::string, std::string>> missedArcs;
  for (const auto& [key, figure] : judged)
    if (figure.worstRatio > 1.0) missedArcs.insert({std::get<0>(key), std::get<1>(key)});

  CheckResult result;
  result.passed = true;
  char line[512];
  for (const auto& [key, figure] : judged) {
    const auto& [cell, arc, table] = key;
    bool inLibrary = written.count(key) > 0;
    bool arcMissed = missedArcs.count({cell, arc}) > 0;
    std::string pendingKey = "wwd:charz:" + library + ":" + cell + "/" + arc + "/" + table;
    const char* verdict = tableVerdict(figure.worstRatio <= 1.0, inLibrary, pending.count(pendingKey) > 0, arcMissed);
    if (verdict[0] == 'F') result.passed = false;
    std::snprintf(line, sizeof line, "%s/%s/%s worst %.3f ps ratio %.3f: %s", cell.c_str(), arc.c_str(),
                  table.c_str(), figure.worstPs, figure.worstRatio, verdict);
    result.lines.push_back(line);
  }
  for (const TableKey& key : written)
    if (!judged.count(key)) {
      result.passed = false;
      result.lines.push_back(std::get<0>(key) + "/" + std::get<1>(key) + "/" + std::get<2>(key) +
                             ": FAIL written but not judged at unseen points");
    }

  // TIMING CHECKS, each judged at its own unseen points and written with the
  // pass rule the report names for it
  std::map<TableKey, std::string> rules;
  for (const charz::ConstraintRecord& record : report.constraints) {
    TableKey key{record.cell, record.pin, record.relatedPin + "/" + record.timingType + "/" + record.table};
    rules[key] = record.rule;
    bool inLibrary = tables.constraints.count(key) > 0;
    std::string pendingKey = "wwd:charz:" + library + ":" + record.cell + "/" + record.name + "/" + record.table;
    // a timing check table stands alone: no other table takes it out
    const char* verdict = tableVerdict(record.worstRatio <= 1.0, inLibrary, pending.count(pendingKey) > 0, false);
    if (verdict[0] == 'F') result.passed = false;
    std::snprintf(line, sizeof line, "%s/%s/%s (%s) rule %s worst %.3f ps ratio %.3f: %s", record.cell.c_str(),
                  record.pin.c_str(), std::get<2>(key).c_str(), record.name.c_str(), record.rule.c_str(),
                  record.worstError * 1e12, record.worstRatio, verdict);
    result.lines.push_back(line);
  }
  for (const TableKey& key : tables.constraints)
    if (!rules.count(key)) {
      result.passed = false;
      result.lines.push_back(std::get<0>(key) + "/" + std::get<1>(key) + "/" + std::get<2>(key) +
                             ": FAIL written but the report names no pass rule for it");
    }
  return result;
}

}  // namespace wwd::check
