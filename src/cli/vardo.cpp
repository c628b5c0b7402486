// vardo: the VARDO command. Subcommands in build order; each is one Makefile target.
//   vardo layout CELL   schematic -> SMT model -> z3 -> build/mag/CELL.mag
#include <CLI/CLI.hpp>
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
  bool no_proof = false;
  layout->add_option("cell", cell, "cell name")->required();
  layout->add_option("--root", root, "project root");
  layout->add_option("--z3", z3, "the z3 binary (z3-solver's, in .venv)");
  layout->add_flag("--no-proof", no_proof, "skip the one-site-less unsat run");
  CLI11_PARSE(app, argc, argv);
  try {
    if (*layout) {
      const auto r = vardo::cellgen::layout_cell(root, cell, z3, !no_proof);
      std::cout << cell << ": " << r.sites << " sites ("
                << static_cast<double>(r.sites * vardo::tmpl::site_width) / vardo::rules::kDbuPerUm << " um)";
      if (r.proved_unsat_at) std::cout << "; z3 answers unsat at " << r.proved_unsat_at << " sites";
      std::cout << "\n";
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
