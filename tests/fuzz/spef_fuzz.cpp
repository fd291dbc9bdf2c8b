#include <cstddef>
#include <cstdint>
#include <string>
#include <vector>

#include "mna/mna.hpp"
#include "parasitics/net.hpp"
#include "parasitics/spef.hpp"
#include "util/reporter.hpp"

// A reading error is the expected answer to a bad file. Any other exception
// escapes and aborts, which libFuzzer records as a crash.
extern "C" int LLVMFuzzerTestOneInput(const std::uint8_t* data, std::size_t size) {
  using namespace wwd;
  std::string text(reinterpret_cast<const char*>(data), size);

  parasitics::Spef spef;
  try {
    spef = parasitics::parseSpef(text, "fuzz.spef");
  } catch (const report::Error&) {
    return 0;
  }

  for (const parasitics::SpefNet& read : spef.nets) {
    for (double factor : {0.0, 1.0, 2.0}) {
      try {
        parasitics::Net net = parasitics::buildNet(spef, read, {factor});
        mna::stamp(net, std::vector<double>(net.sinks.size(), 1e-15));
      } catch (const report::Error&) {
      }
    }
  }
  return 0;
}
