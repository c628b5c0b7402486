#include <CLI/CLI.hpp>
#include <iomanip>
#include <iostream>

#include "vardo/cellgen.hpp"
#include "vardo/template.hpp"

int main(int argc, char** argv) {
  CLI::App app{"vardo: sizing and layout loop of the vardo12 SKY130 cell library"};
  app.require_subcommand(1);
  std::string root = ".";
  std::string z3 = ".venv/bin/z3";
  auto* layout = app.add_subcommand("layout", "draw one cell: cells/CELL/CELL.spice -> build/mag/CELL.mag");
  std::string cell;
  vardo::cellgen::LayoutOptions opts;
  bool no_proof = false;
  layout->add_option("cell", cell, "cell name")->required();
  layout->add_option("--root", root, "project root");
  layout->add_option("--z3", z3, "the z3 binary (z3-solver's, in .venv)");
  layout->add_option("--rlimit", opts.descent_rlimit, "z3 rlimit of every query below the first layout's width (tests)");
  layout->add_flag("--no-proof", no_proof, "stop the descent at the first width the staged search misses");
  CLI11_PARSE(app, argc, argv);
  opts.prove = !no_proof;
  try {
    if (*layout) {
      const auto r = vardo::cellgen::layout_cell(root, cell, z3, opts);
      std::cout << cell << ": " << r.sites << " sites ("
                << static_cast<double>(r.sites * vardo::tmpl::site_width) / vardo::rules::kDbuPerUm << " um), "
                << (r.proved ? "proved least" : "not proved") << ", z3 " << std::fixed << std::setprecision(1)
                << r.z3_seconds << " s, " << r.placements << " placements tried\n";
      if (!r.violations.empty())
        std::cout << cell << ": " << r.violations.size() << " violations found by the realiser's check, listed in build/mag/"
                  << cell << ".violations\n";
    }
  } catch (const std::exception& e) {
    std::cerr << "vardo: error: " << e.what() << "\n";
    return 1;
  }
  return 0;
}
