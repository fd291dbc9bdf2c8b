#include "charz/report.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "charz/charz.hpp"
#include "spice/cache.hpp"
#include "util/files.hpp"
#include "util/reporter.hpp"

namespace wwd::charz {

namespace {

std::vector<std::string> words(const std::string& line) {
  std::istringstream in(line);
  std::vector<std::string> fields;
  for (std::string word; in >> word;) fields.push_back(word);
  return fields;
}

std::string restAfter(const std::string& line, const std::string& keyword) {
  std::size_t start = line.find(keyword) + keyword.size();
  start = line.find_first_not_of(" \t", start);
  if (start == std::string::npos) return {};
  std::size_t end = line.find_last_not_of(" \t\r");
  return line.substr(start, end - start + 1);
}

bool isHex(const std::string& text, std::size_t length) {
  if (text.size() != length) return false;
  for (char c : text)
    if (!std::isxdigit((unsigned char)c) || std::isupper((unsigned char)c)) return false;
  return true;
}

// line of the report being read
struct Place {
  const std::string& file;
  int line;
};

double numberIn(const std::string& text, const std::string& column, const Place& place) {
  char* end = nullptr;
  double value = std::strtod(text.c_str(), &end);
  if (text.empty() || *end != '\0' || !std::isfinite(value))
    report::fileError(1500, place.file, place.line, "{}: not a number: {}", column, text);
  return value;
}

long countIn(const std::string& text, const std::string& column, const Place& place) {
  char* end = nullptr;
  long value = std::strtol(text.c_str(), &end, 10);
  if (text.empty() || *end != '\0' || value < 0)
    report::fileError(1501, place.file, place.line, "{}: not a count: {}", column, text);
  return value;
}

// SCHEMA
// Every record kind has a "# kind column ..." line and then one row per
// record. The schema gives the columns in written order and how each field is
// written and read. A reader takes the order from the file's own column line.

template <typename Record>
struct Column {
  std::string name;
  std::string note;  // written after the name in the column line, e.g. (s or F)
  std::function<std::string(const Record&)> write;
  std::function<void(Record&, const std::string&, const Place&)> read;
};

template <typename Record>
struct Schema {
  std::string kind;
  std::vector<Record> Report::*rows;
  std::vector<Column<Record>> columns;

  std::string columnLine() const {
    std::string line = "# " + kind;
    for (const Column<Record>& column : columns)
      line += " " + column.name + (column.note.empty() ? "" : " " + column.note);
    return line + "\n";
  }

  std::string row(const Record& record) const {
    std::string line = kind;
    for (const Column<Record>& column : columns) line += " " + column.write(record);
    return line + "\n";
  }

  // Schema index of every column of a column line, in the file's order. Every
  // column must be named once, each with its own note.
  std::vector<std::size_t> order(const std::vector<std::string>& fields, const Place& place) const {
    std::vector<std::size_t> indices;
    std::vector<std::string> notes;
    for (std::size_t k = 2; k < fields.size(); ++k) {
      if (fields[k][0] == '(') {
        if (indices.empty())
          report::fileError(1502, place.file, place.line, "{} column line opens with a note", kind);
        std::string note = fields[k];
        while (note.back() != ')' && k + 1 < fields.size()) note += " " + fields[++k];
        notes.back() += notes.back().empty() ? note : " " + note;
        continue;
      }
      std::size_t index = 0;
      while (index < columns.size() && columns[index].name != fields[k]) ++index;
      if (index == columns.size())
        report::fileError(1503, place.file, place.line, "{} has no column {}", kind, fields[k]);
      if (std::find(indices.begin(), indices.end(), index) != indices.end())
        report::fileError(1504, place.file, place.line, "{} column {} given twice", kind, fields[k]);
      indices.push_back(index);
      notes.emplace_back();
    }
    for (std::size_t k = 0; k < indices.size(); ++k)
      if (notes[k] != columns[indices[k]].note)
        report::fileError(1505, place.file, place.line, "{} column {} takes the note '{}', not '{}'", kind,
                          columns[indices[k]].name, columns[indices[k]].note, notes[k]);
    for (std::size_t index = 0; index < columns.size(); ++index)
      if (std::find(indices.begin(), indices.end(), index) == indices.end())
        report::fileError(1506, place.file, place.line, "{} column line lacks the column {}", kind,
                          columns[index].name);
    return indices;
  }

  Record read(const std::vector<std::string>& fields, const std::vector<std::size_t>& order,
              const Place& place) const {
    if (fields.size() != order.size() + 1)
      report::fileError(1507, place.file, place.line, "{} row has {} fields for {} columns", kind, fields.size() - 1,
                        order.size());
    Record record;
    for (std::size_t k = 0; k < order.size(); ++k) columns[order[k]].read(record, fields[k + 1], place);
    return record;
  }
};

// seconds written in picoseconds, and so on
struct Unit {
  double written;
  double read;
};
constexpr Unit plain{1, 1};
constexpr Unit picoseconds{1e12, 1e-12};
constexpr Unit nanoseconds{1e9, 1e-9};
constexpr Unit picofarads{1e12, 1e-12};

template <typename Record>
Column<Record> text(const std::string& name, std::string Record::*member) {
  return {name, "", [member](const Record& record) { return record.*member; },
          [member](Record& record, const std::string& field, const Place&) { record.*member = field; }};
}

// text from a fixed set of words
template <typename Record>
Column<Record> choice(const std::string& name, std::string Record::*member, std::vector<std::string> allowed) {
  return {name, "", [member](const Record& record) { return record.*member; },
          [name, member, allowed](Record& record, const std::string& field, const Place& place) {
            if (std::find(allowed.begin(), allowed.end(), field) == allowed.end()) {
              std::string words;
              for (const std::string& word : allowed) words += (words.empty() ? "" : ", ") + word;
              report::fileError(1508, place.file, place.line, "{} must be one of {}, not {}", name, words, field);
            }
            record.*member = field;
          }};
}

template <typename Record, typename Integer>
Column<Record> count(const std::string& name, Integer Record::*member) {
  return {name, "", [member](const Record& record) { return std::to_string(record.*member); },
          [name, member](Record& record, const std::string& field, const Place& place) {
            record.*member = Integer(countIn(field, name, place));
          }};
}

template <typename Record>
Column<Record> number(const std::string& name, double Record::*member, const char* format, Unit unit,
                      const std::string& note = "") {
  return {name, note,
          [member, format, unit](const Record& record) { return formatted(format, record.*member * unit.written); },
          [name, member, unit](Record& record, const std::string& field, const Place& place) {
            record.*member = numberIn(field, name, place) * unit.read;
          }};
}

template <typename Record>
Column<Record> sha256(const std::string& name, std::string Record::*member) {
  return {name, "", [member](const Record& record) { return record.*member; },
          [name, member](Record& record, const std::string& field, const Place& place) {
            if (!isHex(field, 64))
              report::fileError(1509, place.file, place.line, "{} is not a SHA-256: {}", name, field);
            record.*member = field;
          }};
}

// pass or miss
template <typename Record>
Column<Record> verdictColumn() {
  return {"verdict", "", [](const Record& record) { return std::string(record.passed ? "pass" : "miss"); },
          [](Record& record, const std::string& field, const Place& place) {
            if (field != "pass" && field != "miss")
              report::fileError(1510, place.file, place.line, "verdict must be pass or miss, not {}", field);
            record.passed = field == "pass";
          }};
}

const Schema<TableResult>& tableSchema() {
  using R = TableResult;
  static const Schema<R> schema{
      "table",
      &Report::tables,
      {text("cell", &R::cell),
       text("arc", &R::arc),
       text("table", &R::table),
       count("slews", &R::slews),
       count("loads", &R::loads),
       count("slew_insertions", &R::slewInsertions),
       count("load_insertions", &R::loadInsertions),
       count("unseen", &R::unseenPoints),
       number("worst_ps", &R::worstError, "%.3f", picoseconds),
       {"worst_ratio", "", [](const R& record) { return formatted("%.4f", writtenRatio(record.worstRatio)); },
        [](R& record, const std::string& field, const Place& place) {
          record.worstRatio = numberIn(field, "worst_ratio", place);
        }},
       number("worst_slew_ns", &R::worstSlew, "%.4g", nanoseconds),
       number("worst_load_pf", &R::worstLoad, "%.4g", picofarads),
       number("median_ps", &R::medianError, "%.3f", picoseconds),
       number("median_pct", &R::medianPercent, "%.2f", plain),
       verdictColumn<R>()}};
  return schema;
}

const Schema<InsertionRecord>& insertionSchema() {
  using R = InsertionRecord;
  static const Schema<R> schema{"insertion",
                                &Report::insertions,
                                {text("cell", &R::cell), text("arc", &R::arc), count("round", &R::round),
                                 choice("axis", &R::axis, {"slew", "load", "related", "constrained"}),
                                 number("value", &R::value, "%.17g", plain, "(s or F)")}};
  return schema;
}

const Schema<ConstraintRecord>& constraintSchema() {
  using R = ConstraintRecord;
  static const Schema<R> schema{
      "constraint",
      &Report::constraints,
      {text("cell", &R::cell),
       text("name", &R::name),
       text("pin", &R::pin),
       text("related_pin", &R::relatedPin),
       text("timing_type", &R::timingType),
       choice("table", &R::table, {"rise_constraint", "fall_constraint"}),
       choice("rule", &R::rule, {"push-out", "peak", "change-then-hold"}),
       count("steps", &R::steps),
       count("related", &R::related),
       count("constrained", &R::constrained),
       count("related_insertions", &R::relatedInsertions),
       count("constrained_insertions", &R::constrainedInsertions),
       count("floor_points", &R::floorPoints),
       count("unseen", &R::unseenPoints),
       number("worst_ps", &R::worstError, "%.3f", picoseconds),
       {"worst_ratio", "", [](const R& record) { return formatted("%.4f", writtenRatio(record.worstRatio)); },
        [](R& record, const std::string& field, const Place& place) {
          record.worstRatio = numberIn(field, "worst_ratio", place);
        }},
       number("worst_related_ns", &R::worstRelated, "%.4g", nanoseconds),
       number("worst_constrained_ns", &R::worstConstrained, "%.4g", nanoseconds),
       number("median_ps", &R::medianError, "%.3f", picoseconds),
       number("median_pct", &R::medianPercent, "%.2f", plain),
       verdictColumn<R>()}};
  return schema;
}

const Schema<DeckRecord>& deckSchema() {
  using R = DeckRecord;
  static const Schema<R> schema{"deck", &Report::decks, {text("name", &R::name), sha256("cache_key", &R::key)}};
  return schema;
}

// calls visit with the schema of kind; false when there is none
template <typename Visit>
bool withSchema(const std::string& kind, Visit&& visit) {
  if (kind == tableSchema().kind) visit(tableSchema());
  else if (kind == insertionSchema().kind) visit(insertionSchema());
  else if (kind == constraintSchema().kind) visit(constraintSchema());
  else if (kind == deckSchema().kind) visit(deckSchema());
  else return false;
  return true;
}

// RECORD CHECKS, across the fields of a row and against earlier rows

struct Seen {
  std::set<std::tuple<std::string, std::string, std::string>> tables;
  std::set<std::tuple<std::string, std::string, std::string>> constraints;
  std::set<std::string> decks;
};

void checkRecord(const TableResult& table, Seen& seen, const Place& place) {
  if (table.passed != (table.worstRatio <= 1.0))
    report::fileError(1511, place.file, place.line, "verdict disagrees with the worst ratio");
  if (table.unseenPoints == 0) report::fileError(1512, place.file, place.line, "no unseen points");
  if (!seen.tables.insert({table.cell, table.arc, table.table}).second)
    report::fileError(1513, place.file, place.line, "table listed twice");
}

void checkRecord(const InsertionRecord& insertion, Seen&, const Place& place) {
  if (insertion.round < 1 || insertion.value <= 0)
    report::fileError(1514, place.file, place.line, "bad insertion: round {}, value {}", insertion.round,
                      insertion.value);
}

void checkRecord(const ConstraintRecord& record, Seen& seen, const Place& place) {
  bool pulse = record.timingType == "min_pulse_width";
  std::size_t points = record.related * (pulse ? 1 : record.constrained);
  if (record.steps < 1 || record.related < 2 || (pulse ? record.constrained != 0 : record.constrained < 2) ||
      record.floorPoints > points || (pulse && record.constrainedInsertions != 0))
    report::fileError(1515, place.file, place.line, "bad constraint counts");
  if (record.passed != (record.worstRatio <= 1.0))
    report::fileError(1530, place.file, place.line, "verdict disagrees with the worst ratio");
  if (record.unseenPoints == 0) report::fileError(1531, place.file, place.line, "no unseen points");
  std::string check = record.relatedPin + "/" + record.timingType + "/" + record.table;
  if (!seen.constraints.insert({record.cell, record.pin, check}).second)
    report::fileError(1516, place.file, place.line, "constraint listed twice");
}

void checkRecord(const DeckRecord& deck, Seen& seen, const Place& place) {
  if (!seen.decks.insert(deck.name).second) report::fileError(1517, place.file, place.line, "deck listed twice");
}

}  // namespace

double writtenRatio(double ratio) { return std::ceil(ratio * 1e4) / 1e4; }

std::string reportText(const Report& report) {
  std::ostringstream out;
  out << "# Generated by wuwiredelay with the library it judges; do not edit.\n";
  out << "library " << report.library << "\n";
  out << "corner " << report.corner << "\n";
  out << "cells";
  for (const std::string& cell : report.cells) out << " " << cell;
  out << "\n";
  out << "command " << report.command << "\n";
  out << "commit " << report.commit << "\n";
  out << "liberty_sha256 " << report.libertySha256 << "\n";
  out << "runs " << report.runs << "\n";
  out << "cpu_s " << formatted("%.1f", report.cpuSeconds) << "\n";
  out << "wall_s " << formatted("%.1f", report.wallSeconds) << "\n";

  auto records = [&](const auto& schema) {
    out << schema.columnLine();
    for (const auto& record : report.*schema.rows) out << schema.row(record);
  };
  records(tableSchema());
  records(insertionSchema());
  records(constraintSchema());
  records(deckSchema());
  return out.str();
}

void writeReport(const Report& report, const std::string& path) { util::writeFileAtomically(path, reportText(report)); }

Report makeReport(const CharzResult& result, const CharzOptions& options, const std::string& libertyPath,
                  const std::string& command, const std::string& commit) {
  Report report;
  report.library = result.library.name;
  report.corner = options.corner;
  report.cells = options.cells;
  report.command = command;
  report.commit = commit;
  report.libertySha256 = spice::sha256Hex(util::readFile(libertyPath, "library"));
  report.runs = result.runs;
  report.cpuSeconds = result.cpuSeconds;
  report.wallSeconds = result.wallSeconds;
  report.tables = result.tables;
  report.insertions = result.insertions;
  report.constraints = result.constraints;
  report.decks = result.decks;
  return report;
}

Report parseReport(const std::string& text, const std::string& path) {
  Report report;
  std::set<std::string> given;
  std::map<std::string, std::vector<std::size_t>> orders;  // file column order of each kind
  Seen seen;
  std::istringstream in(text);
  std::string line;
  for (int lineNumber = 1; std::getline(in, line); ++lineNumber) {
    Place place{path, lineNumber};
    std::vector<std::string> fields = words(line);
    if (fields.empty()) continue;
    const std::string& keyword = fields[0];

    // COLUMN LINES AND ROWS
    if (keyword[0] == '#') {
      if (keyword != "#" || fields.size() < 2) continue;
      withSchema(fields[1], [&](const auto& schema) {
        if (orders.count(schema.kind))
          report::fileError(1518, path, lineNumber, "second column line of {}", schema.kind);
        orders[schema.kind] = schema.order(fields, place);
      });
      continue;
    }
    bool row = withSchema(keyword, [&](const auto& schema) {
      auto order = orders.find(schema.kind);
      if (order == orders.end())
        report::fileError(1519, path, lineNumber, "{} row before the {} column line", schema.kind, schema.kind);
      auto record = schema.read(fields, order->second, place);
      checkRecord(record, seen, place);
      (report.*schema.rows).push_back(record);
    });
    if (row) continue;

    // HEADER
    auto once = [&] {
      if (!given.insert(keyword).second) report::fileError(1520, path, lineNumber, "{} given twice", keyword);
    };
    auto single = [&] {
      if (fields.size() != 2) report::fileError(1521, path, lineNumber, "{} takes one value", keyword);
      once();
      return fields[1];
    };
    if (keyword == "library") {
      report.library = single();
    } else if (keyword == "corner") {
      report.corner = single();
    } else if (keyword == "cells") {
      once();
      report.cells.assign(fields.begin() + 1, fields.end());
      if (report.cells.empty()) report::fileError(1522, path, lineNumber, "no cells");
    } else if (keyword == "command") {
      once();
      report.command = restAfter(line, "command");
      if (report.command.empty()) report::fileError(1523, path, lineNumber, "no command");
    } else if (keyword == "commit") {
      once();
      report.commit = restAfter(line, "commit");
      if (report.commit.empty()) report::fileError(1524, path, lineNumber, "no commit");
    } else if (keyword == "liberty_sha256") {
      report.libertySha256 = single();
      if (!isHex(report.libertySha256, 64)) report::fileError(1525, path, lineNumber, "not a SHA-256");
    } else if (keyword == "runs") {
      report.runs = int(countIn(single(), keyword, place));
    } else if (keyword == "cpu_s") {
      report.cpuSeconds = numberIn(single(), keyword, place);
    } else if (keyword == "wall_s") {
      report.wallSeconds = numberIn(single(), keyword, place);
    } else {
      report::fileError(1526, path, lineNumber, "unknown record kind '{}'", keyword);
    }
  }

  for (const char* required : {"library", "corner", "cells", "command", "commit", "liberty_sha256", "runs",
                               "cpu_s", "wall_s"})
    if (!given.count(required)) report::error(1527, "{}: no {} line", path, required);
  if (report.tables.empty()) report::error(1528, "{}: no tables", path);
  if (report.decks.empty()) report::error(1529, "{}: no decks", path);
  return report;
}

Report readReport(const std::string& path) { return parseReport(util::readFile(path, "report"), path); }

}  // namespace wwd::charz
