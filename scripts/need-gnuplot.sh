# Install Debian's gnuplot-nox where gnuplot is missing; sourced by the plot scripts
if ! command -v gnuplot > /dev/null; then
  printf 'plots: installing gnuplot-nox\n'
  DEBIAN_FRONTEND=noninteractive apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends gnuplot-nox > /dev/null
fi
