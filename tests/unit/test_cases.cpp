#include <Eigen/SparseLU>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "mna/mna.hpp"
#include "parasitics/loads.hpp"
#include "parasitics/net.hpp"
#include "support.hpp"

using namespace wwd;

namespace {

const std::string casesDir = std::string(WWD_SOURCE_DIR) + "/tests/cases/nets/";

struct CaseRow {
  std::string name;
  std::string net;
  std::string expect;
  int sinks = 0;
  double resistance = 0;
  double ground = 0;
  double coupling = 0;
  double sameNet = 0;
  double load = 0;
};

// the rows of the generator's index, by column name
std::vector<CaseRow> caseRows() {
  std::ifstream in(casesDir + "cases.tsv");
  EXPECT_TRUE(in.good()) << "no cases.tsv";
  std::vector<CaseRow> rows;
  std::vector<std::string> columns;
  std::string line;
  while (std::getline(in, line)) {
    if (line.empty() || line[0] == '#') continue;
    std::vector<std::string> fields;
    std::stringstream split(line);
    std::string field;
    while (std::getline(split, field, '\t')) fields.push_back(field);
    if (columns.empty()) {
      columns = fields;
      continue;
    }
    std::map<std::string, std::string> value;
    for (std::size_t k = 0; k < columns.size() && k < fields.size(); ++k) value[columns[k]] = fields[k];
    for (const char* name :
         {"case", "net", "expect", "sinks", "resistance_ohm", "ground_f", "coupling_f", "same_net_f", "load_f"})
      if (!value.count(name)) ADD_FAILURE() << "cases.tsv row without " << name << ": " << line;
    CaseRow row;
    row.name = value["case"];
    row.net = value["net"];
    row.expect = value["expect"];
    row.sinks = std::stoi(value["sinks"]);
    row.resistance = std::stod(value["resistance_ohm"]);
    row.ground = std::stod(value["ground_f"]);
    row.coupling = std::stod(value["coupling_f"]);
    row.sameNet = std::stod(value["same_net_f"]);
    row.load = std::stod(value["load_f"]);
    rows.push_back(row);
  }
  return rows;
}

void expectClose(double read, double graph, const std::string& what) {
  EXPECT_NEAR(read, graph, 1e-9 * std::abs(graph) + 1e-24) << what;
}

}  // namespace

// The generator's own totals against the reader, for every net of every case.
// Both come from the case graph by separate routes.
TEST(SyntheticCases, ReaderTotalsMatchTheGraph) {
  std::vector<CaseRow> rows = caseRows();
  ASSERT_GE(rows.size(), 20u);
  int read = 0;
  for (const CaseRow& row : rows) {
    std::string file = casesDir + row.name + ".spef";
    if (row.expect != "ok") {
      EXPECT_NE(errorId([&] {
                  parasitics::Spef spef = parasitics::readSpef(file);
                  parasitics::buildNets(spef);
                }),
                0)
          << row.name << " was read";
      continue;
    }
    parasitics::Spef spef = parasitics::readSpef(file);
    const parasitics::SpefNet* spefNet = spef.find(row.net);
    ASSERT_NE(spefNet, nullptr) << row.name << " " << row.net;
    parasitics::Net net = parasitics::buildNet(spef, *spefNet);
    std::string where = row.name + " " + row.net;
    EXPECT_EQ(static_cast<int>(net.sinks.size()), row.sinks) << where;
    expectClose(net.read.resistance, row.resistance, where + " resistance");
    expectClose(net.read.ground, row.ground, where + " ground");
    expectClose(net.read.coupling, row.coupling, where + " coupling");
    expectClose(net.read.sameNet, row.sameNet, where + " same-net coupling");
    double load = 0;
    for (double sink : parasitics::sinkLoads(net, parasitics::Edge::Rise, nullptr)) load += sink;
    expectClose(load, row.load, where + " load");
    ++read;
  }
  EXPECT_GE(read, 20);
}

// At DC every sink of every readable case sits at the driver's 1 V, through the
// charge-balanced G where the net has islands.
TEST(SyntheticCases, DcSolveGivesOneVoltAtEverySink) {
  for (const CaseRow& row : caseRows()) {
    if (row.expect != "ok") continue;
    parasitics::Spef spef = parasitics::readSpef(casesDir + row.name + ".spef");
    parasitics::Net net = parasitics::buildNet(spef, *spef.find(row.net));
    mna::System system = mna::stamp(net, parasitics::sinkLoads(net, parasitics::Edge::Rise, nullptr));
    Eigen::SparseLU<mna::Matrix> lu(system.singular() ? system.balancedG : system.G);
    ASSERT_EQ(lu.info(), Eigen::Success) << row.name;
    Eigen::VectorXd x = lu.solve(Eigen::VectorXd(system.B));
    for (const parasitics::Sink& sink : net.sinks) EXPECT_NEAR(x(sink.node), 1.0, 1e-9) << row.name << " " << sink.pin;
    EXPECT_NEAR(x(system.nodes), 0.0, 1e-9) << row.name;
  }
}
