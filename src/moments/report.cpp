#include "moments/report.hpp"

#include <algorithm>

#include "util/text.hpp"

namespace wwd::moments {

namespace {

std::string factorText(Factor factor, const std::string& matrix) {
  return factor == Factor::LDLT ? "LDL' (SimplicialLDLT, AMD) of " + matrix + " without the driver node"
                                : "SparseLU (COLAMD) of " + matrix;
}

std::string shape(const SinkMoments& sink) { return sink.onMesh ? "mesh, no tree sum" : "tree"; }

std::size_t pinWidth(const NetMoments& moments) {
  std::size_t width = 4;
  for (const SinkMoments& sink : moments.sinks) width = std::max(width, sink.pin.size());
  return width;
}

std::string padded(const std::string& text, std::size_t width) {
  return text + std::string(width > text.size() ? width - text.size() : 0, ' ');
}

std::string heading(const NetMoments& moments, const std::string& loads) {
  std::string out = "Net " + moments.net + ", " + std::to_string(moments.unknowns) + " unknowns, sink loads " +
                    loads + "\n";
  if (moments.singular) {
    out += " About 0: " + factorText(moments.factor, "the charge-balanced G") + "\n";
    out += " About s0 = " + util::formatted(moments.s0, "%.9g") + " 1/s: " + factorText(moments.factorS0, "G + s0 C") +
           "\n";
  } else {
    out += " About 0: " + factorText(moments.factor, "G") + "\n";
  }
  out += moments.scaled ? " Time scale: " + util::formatted(moments.tau, "%.9g") + " s (total R times total C)\n"
                        : " Time scale: none, the net has no resistance or no capacitance\n";
  return out;
}

}  // namespace

std::string momentsReport(const NetMoments& moments, const std::string& loads, int order) {
  std::string out = heading(moments, loads);
  auto list = [&](const std::string& title, const std::vector<double>& terms, int from) {
    out += title + "\n";
    for (int k = from; k <= order && k < static_cast<int>(terms.size()); ++k)
      out += "  " + padded(std::to_string(k), 3) + util::formatted(terms[k], "%.12g") + "\n";
  };
  for (const SinkMoments& sink : moments.sinks) {
    list(" Sink " + sink.pin + " (" + shape(sink) + "), m(k) about 0 in s^k", sink.about0, 0);
    if (moments.singular) list(" Sink " + sink.pin + ", m(k) about s0 in s^k", sink.aboutS0, 0);
  }
  list(" Admittance, y(k) about 0 in S s^k", moments.admittance, 1);
  if (moments.singular) list(" Admittance, y(k) about s0 in S s^k", moments.admittanceAboutS0, 0);
  return out;
}

std::string elmoreReport(const NetMoments& moments, const std::string& loads) {
  std::string out = heading(moments, loads);
  std::size_t width = pinWidth(moments);
  out += " " + padded("Sink", width) + "  Elmore (ps)  Path\n";
  for (const SinkMoments& sink : moments.sinks)
    out += " " + padded(sink.pin, width) + "  " + padded(util::formatted(sink.elmore() * 1e12, "%.6f"), 11) + "  " +
           shape(sink) + "\n";
  return out;
}

}  // namespace wwd::moments
