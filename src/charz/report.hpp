#pragma once

#include <string>
#include <vector>

namespace wwd::charz {

struct TableResult {
  std::string cell;
  std::string arc;
  std::string table;
  std::size_t slews = 0;
  std::size_t loads = 0;
  int slewInsertions = 0;
  int loadInsertions = 0;
  std::size_t unseenPoints = 0;
  double worstError = 0;      // seconds
  double worstRatio = 0;      // worst error over its bound
  double worstSlew = 0;
  double worstLoad = 0;
  double medianError = 0;     // seconds
  double medianPercent = 0;
  bool passed = false;
};

// One index value added by one refinement round of an arc or a timing check
struct InsertionRecord {
  std::string cell;
  std::string arc;            // an arc, or a timing check by its name
  int round = 0;              // from 1
  std::string axis;           // slew or load; related or constrained for a timing check
  double value = 0;           // seconds or farads
};

// One timing check table, the pass rule that made it, its grid and its
// verdict at unseen points. Its index_1 is the related pin's transition and
// its index_2 the constrained pin's, which a pulse width does not have.
struct ConstraintRecord {
  std::string cell;
  std::string name;           // e.g. D_setup_rise
  std::string pin;
  std::string relatedPin;
  std::string timingType;     // setup_rising, ...
  std::string table;          // rise_constraint or fall_constraint
  std::string rule;           // push-out, peak or change-then-hold
  int steps = 0;              // bisection steps
  std::size_t related = 0;    // index_1 values
  std::size_t constrained = 0;  // index_2 values, 0 for a pulse width
  int relatedInsertions = 0;
  int constrainedInsertions = 0;
  std::size_t floorPoints = 0;  // grid points of a pulse width that passed at their narrowest full swing
  std::size_t unseenPoints = 0;
  double worstError = 0;    // seconds
  double worstRatio = 0;    // worst error over its bound
  double worstRelated = 0;  // seconds
  double worstConstrained = 0;
  double medianError = 0;  // seconds
  double medianPercent = 0;
  bool passed = false;
};

// One deck of the run and the cache key of its filled text
struct DeckRecord {
  std::string name;
  std::string key;
};

// The characterisation report that is committed beside each full library.
struct Report {
  std::string library;
  std::string corner;
  std::vector<std::string> cells;
  std::string command;
  std::string commit;
  std::string libertySha256;
  int runs = 0;
  double cpuSeconds = 0;
  double wallSeconds = 0;
  std::vector<TableResult> tables;
  std::vector<InsertionRecord> insertions;
  std::vector<ConstraintRecord> constraints;
  std::vector<DeckRecord> decks;
};

// worst_ratio as written: rounded up to 1e-4, so that a miss never reads as 1.0000
double writtenRatio(double ratio);

// The text of a report: header lines, then for each record kind (table,
// insertion, constraint, deck) its "# kind column ..." line and its rows
std::string reportText(const Report& report);
void writeReport(const Report& report, const std::string& path);

struct CharzOptions;
struct CharzResult;

// report of a result, with the SHA-256 of the library file it judges
Report makeReport(const CharzResult& result, const CharzOptions& options, const std::string& libertyPath,
                  const std::string& command, const std::string& commit);

// Every line must parse, and rows are read by the column names of their
// kind's column line, in whatever order that line gives. A missing header
// line, an unknown keyword, a row before its column line, a column missing or
// unknown, a wrong field count, a garbled number, a verdict that disagrees
// with its ratio, or a table or deck listed twice is an error naming the file
// and line.
Report parseReport(const std::string& text, const std::string& path);
Report readReport(const std::string& path);

}  // namespace wwd::charz
