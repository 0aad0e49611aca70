// ----------------------------------------------------------------------------
// session.hpp  one ngspice process driven through its pipe
// ----------------------------------------------------------------------------
#pragma once

#include <cstdio>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace gorvel::chr {

class SimulationError : public std::runtime_error {
public:
  using std::runtime_error::runtime_error;
};

// Reads one batch of ngspice's output, up to the line `marker`: the @@value lines of the
// names asked for, and any error that voids the batch, named by its line of the log where the
// batch's first line, `firstLine`, is known. Exposed for tests.
std::map<std::string, double> readBatch(const std::vector<std::string> &lines, const std::string &marker,
                                        const std::vector<std::string> &wanted, const std::string &where,
                                        unsigned long firstLine = 0);

// ngspice -p on a deck in its own folder. The models load once; every batch of
// commands then ends with an echo marker, and the values asked for are read back.
class Session {
public:
  Session(const std::string &folder, const std::string &deck, unsigned long simulationLimit);
  ~Session();
  Session(const Session &) = delete;
  Session &operator=(const Session &) = delete;

  // Runs the commands; each name in `wanted` must come back as a number. Names in
  // `optional` may be missing, as a measure that finds no crossing is.
  std::map<std::string, double> run(const std::vector<std::string> &commands, const std::vector<std::string> &wanted,
                                    const std::vector<std::string> &optional = {});
  // counts one simulation against the limit
  void count();
  unsigned long simulations() const { return simulations_; }
  // the CPU time ngspice has used so far, from /proc; NaN where it cannot be read
  double cpuSeconds() const;
  const std::string &folder() const { return folder_; }

private:
  std::string folder_;
  unsigned long limit_;
  unsigned long simulations_ = 0;
  unsigned batch_ = 0;
  unsigned long logLines_ = 0;  // lines of session.log so far, so that an error can name its line
  int pid_ = -1;
  FILE *input_ = nullptr;
  FILE *output_ = nullptr;
  FILE *log_ = nullptr;
};

}  // namespace gorvel::chr
