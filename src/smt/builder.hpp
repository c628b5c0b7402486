#pragma once

#include <array>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "vardo/access.hpp"
#include "vardo/model.hpp"
#include "vardo/slots.hpp"
#include "vardo/template.hpp"

namespace vardo::cellgen::detail {

namespace R = vardo::rules;
namespace T = vardo::tmpl;
namespace SL = vardo::slots;

// EXPRESSIONS
// SMT text with constant folding, so that a fixed placement leaves only routing choices.
inline const std::string kT = "true", kF = "false";

inline std::string S(long long v) { return v < 0 ? "(- " + std::to_string(-v) + ")" : std::to_string(v); }
inline std::string B(bool b) { return b ? kT : kF; }

inline bool is_int(const std::string& e, long long* v) {
  if (e.empty()) return false;
  if (e.rfind("(- ", 0) == 0 && e.back() == ')') {
    const std::string in = e.substr(3, e.size() - 4);
    if (in.empty() || in.find_first_not_of("0123456789") != std::string::npos) return false;
    *v = -std::stoll(in);
    return true;
  }
  if (e.find_first_not_of("0123456789") != std::string::npos) return false;
  *v = std::stoll(e);
  return true;
}

inline std::string And(const std::vector<std::string>& xs) {
  std::vector<std::string> k;
  for (const auto& x : xs) {
    if (x == kF) return kF;
    if (x != kT) k.push_back(x);
  }
  if (k.empty()) return kT;
  if (k.size() == 1) return k[0];
  std::string s = "(and";
  for (const auto& x : k) s += " " + x;
  return s + ")";
}
inline std::string Or(const std::vector<std::string>& xs) {
  std::vector<std::string> k;
  for (const auto& x : xs) {
    if (x == kT) return kT;
    if (x != kF) k.push_back(x);
  }
  if (k.empty()) return kF;
  if (k.size() == 1) return k[0];
  std::string s = "(or";
  for (const auto& x : k) s += " " + x;
  return s + ")";
}
inline std::string Not(const std::string& x) {
  if (x == kT) return kF;
  if (x == kF) return kT;
  return "(not " + x + ")";
}
inline std::string Imp(const std::string& a, const std::string& b) {
  if (a == kF || b == kT) return kT;
  if (a == kT) return b;
  if (b == kF) return Not(a);
  return "(=> " + a + " " + b + ")";
}
inline std::string Ite(const std::string& c, const std::string& a, const std::string& b) {
  if (c == kT || a == b) return a;
  if (c == kF) return b;
  return "(ite " + c + " " + a + " " + b + ")";
}
inline std::string Cmp(const char* op, const std::string& a, const std::string& b) {
  long long x, y;
  if (is_int(a, &x) && is_int(b, &y)) {
    const std::string o = op;
    if (o == "=") return B(x == y);
    if (o == "<=") return B(x <= y);
    if (o == "<") return B(x < y);
    if (o == ">=") return B(x >= y);
    return B(x > y);
  }
  if (a == b) {
    const std::string o = op;
    return B(o == "=" || o == "<=" || o == ">=");
  }
  return std::string("(") + op + " " + a + " " + b + ")";
}
inline std::string Eq(const std::string& a, const std::string& b) { return Cmp("=", a, b); }
inline std::string Le(const std::string& a, const std::string& b) { return Cmp("<=", a, b); }
inline std::string Lt(const std::string& a, const std::string& b) { return Cmp("<", a, b); }
inline std::string Add(const std::vector<std::string>& xs) {
  long long c = 0;
  std::vector<std::string> k;
  for (const auto& x : xs) {
    long long v;
    if (is_int(x, &v)) c += v;
    else k.push_back(x);
  }
  if (c != 0 || k.empty()) k.push_back(S(c));
  if (k.size() == 1) return k[0];
  std::string s = "(+";
  for (const auto& x : k) s += " " + x;
  return s + ")";
}
inline std::string Neg(const std::string& a) {
  long long v;
  if (is_int(a, &v)) return S(-v);
  return "(- " + a + ")";
}
inline std::string Max(const std::string& a, const std::string& b) { return Ite(Le(a, b), b, a); }

// MODEL
// Each net has at most one li1 trunk and one met1 trunk, each on one track, and a terminal reaches
// a trunk along its own line. li1 cannot cross li1, so this is what limits routing, not the track
// count.
struct Builder {
  const Problem& p;
  const ModelOptions& o;
  std::ostringstream out;
  bool fixed = false;
  int N = 0, K = 0, L = 0;  // fingers, columns, lines
  std::vector<std::vector<int>> rows;  // finger ids of each row
  std::vector<Stack> st;
  std::vector<bool> series_ok;  // per net
  int gnd = 0, pwr = 0;

  Builder(const Problem& prob, const ModelOptions& opts) : p(prob), o(opts) {}

  void decl(const std::string& name, const char* sort) { out << "(declare-fun " << name << " () " << sort << ")\n"; }
  void as(const std::string& e, const std::string& why = "") {
    if (e == kT) return;
    out << "(assert " << e << ")";
    if (!why.empty()) out << " ; " << why;
    out << "\n";
  }
  std::string def_int(const std::string& name, const std::string& e) {
    long long v;
    if (is_int(e, &v)) return e;
    decl(name, "Int");
    as("(= " + name + " " + e + ")");
    return name;
  }
  std::string def_bool(const std::string& name, const std::string& e) {
    if (e == kT || e == kF) return e;
    decl(name, "Bool");
    as("(= " + name + " " + e + ")");
    return name;
  }
  static std::string id(const std::string& a, int i) { return a + std::to_string(i); }
  static std::string id(const std::string& a, int i, int j) { return a + std::to_string(i) + "_" + std::to_string(j); }

  // PLACEMENT
  std::vector<std::vector<std::string>> at;   // at[f][k]
  std::vector<std::string> fl;
  std::vector<std::array<std::string, 2>> P;  // present
  std::vector<std::string> used;
  std::vector<std::array<std::string, 2>> LN, RN, GN, WD, CN, H;
  std::vector<std::string> h;
  std::vector<std::array<std::string, 2>> sh, un;  // per junction
  std::vector<std::array<std::string, 2>> cL, cR, req;

  int side_net(int f, bool right, bool flip) const { return p.net_id(cellgen::side_net(p.fingers[f], right, flip)); }

  // Row attribute of column k: the value of the finger there, -1 if none.
  std::string attr(int r, int k, const std::string& name, const std::function<std::string(int)>& val) {
    std::string e = "(- 1)";
    for (auto it = rows[r].rbegin(); it != rows[r].rend(); ++it) e = Ite(at[*it][k], val(*it), e);
    return def_int(name, e);
  }

  void placement();

  // X
  std::vector<std::string> x, d, en, xl, xr, xline, live;
  std::string W;

  void geometry();

  // PADS
  // pad: a gate line ends in the band with a pad of poly; pc: that pad has a polycont
  std::vector<std::array<std::string, 2>> pad, pc, np, pt, jg;
  std::vector<std::string> shp;
  std::vector<std::string> jx, ja, jb, jt;  // jumper per junction: present, p row left, p row right, track

  void pads();
  void jumper_vars(bool jumpers);
  void jumper_rules();
  std::string joins(int j, int ra, int rb) const;

  // ROUTING
  struct Contrib {
    std::string cond, net;
  };
  std::vector<std::vector<std::vector<Contrib>>> li, m1;  // [line][track]
  std::vector<std::vector<std::vector<std::string>>> mcon;  // [line][track]: conditions
  std::vector<std::string> ul, um, tr, lo, hi, ex;
  std::vector<bool> routed;
  std::string lastline, xend;

  void add_li(int l, int t, const std::string& c, const std::string& n) {
    if (c != kF && t >= 1 && t <= 10) li[l][t].push_back({c, n});
  }
  static std::string between(const std::string& v, const std::string& a, const std::string& b) {
    return Or({And({Le(a, v), Le(v, b)}), And({Le(b, v), Le(v, a)})});
  }

  struct Term {
    std::string cond;
    int line;
    int row;         // 0 n stack, 1 p stack, 2 pad
    std::string cnt;  // stack count, or pad track
  };
  std::vector<std::vector<Term>> terms;  // per net

  void routing();

  std::string lastline_expr();
  static std::string dr(int l, int t) { return id("dr", l, t); }
  static std::string nd(int l, int t) { return id("nd", l, t); }
  static std::string md(int l, int t) { return id("md", l, t); }
  static std::string mn(int l, int t) { return id("mn", l, t); }

  // PINS
  void pins();

  std::string build();
};

}  // namespace vardo::cellgen::detail
