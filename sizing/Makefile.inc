# SIZING TABLES
PDK_ROOT ?= /opt/pdk

.PHONY: tables
tables: python-packages
	PDK_ROOT=$(PDK_ROOT) python3 sizing/make_tables.py --out sizing/tables --scratch build/sizing
